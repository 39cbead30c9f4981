.. ======================================================================
.. datasheet.rst    Bridge modulator datasheet
.. ======================================================================

==========================================
dauntless-bridge-adc second-order modulator
==========================================

1. Description
==============

dauntless-bridge-adc is a fully differential second-order
switched-capacitor sigma-delta modulator with a one-bit quantizer, built
on IHP SG13G2 with sg13_hv MOS devices and cap_cmim capacitors. It
digitises a resistive bridge in a 10 kHz band at a 2.56 MHz clock
(oversampling ratio 128) against a +-1 V differential reference.

A 4-bit offset-binary array of 53 fF units sits on the first
integrator's DAC branch. It samples code-selected reference rails in
phase 1 and dumps the difference in phase 2, so the bridge offset can be
moved in 53 mV steps over +-397.5 mV while the array adds kT/C noise
only for its own 0.8 pF. The calibration logic (cal_ctrl) runs a binary
search over the code at every power-up, deciding each bit from the sign
of a triangular-weighted (sinc2) 32-cycle bitstream count.

The first integrator (OTA A, its switches and capacitors, and the
offset array) is drawn in Magic from the PDK's device generators. Every
other block is a hand-written SPICE schematic.

2. Block diagram
================

The diagram shows the signal path and the control lines.

.. code-block:: text

               OFS_EN, OFS_CODE[3:0] (1.2 V)
                        |
                     ls_up x5
                        |
             +----------v-----------+
    INP ---->| int1_sc + ofs_array  |      +---------+      +------------+
    INN ---->|        ota1          |----->| int2_sc |----->| comparator |--+--> ls_down --> DOUT
             |   (integrator1)      | x1   |  ota2   |  x2  | preamp,    |  |
             +----------^-----------+      +----^----+      | latch, SR  |  |
                        |                       |           +------------+  |
                        +-------- dac_ctrl <----+-------------- D, DB <-----+

    CLK --> ls_up --> clockgen --> phi1, phi1d, phi2, phi2d, strobe
    IBIAS --> bias --> VBN, VBNC, VBP, VBPC

Both integrators sample in phase 1 and integrate in phase 2, with the
loop coefficients g1 = g1' = 0.25, g2 = 0.5 and g2' = 0.25. The
comparator strobes at the start of phase 1 and its SR latch holds D for
a whole cycle.

3. Pins
=======

The modulator's pins are listed below.

========================  =========  ===================  ==================================================
Pin                       Direction  Level                Function
========================  =========  ===================  ==================================================
VDD, VSS                  supply     3.0 to 3.6 V         analog supply
VDDL                      supply     1.08 to 1.32 V       logic supply of the level shifters and DOUT
INP, INN                  input      common mode VDD/2    differential input, full scale +-1 V
VREFP, VCM, VREFN         input      2.0, 1.5, 1.0 V      reference, VREFP - VREFN = 1 V
IBIAS                     input      10 uA                bias current into the pin
CLK                       input      VDDL                 2.56 MHz clock, high is phase 1
RST_N                     input      VDDL                 reset, low sets the comparator's SR latch (D = 1)
OFS_EN                    input      VDDL                 offset array enable
OFS_CODE[3:0]             input      VDDL                 offset array code, offset binary
DOUT                      output     VDDL                 bitstream, valid at the falling edge of CLK
========================  =========  ===================  ==================================================

The calibration logic cal_ctrl has the ports below, all at VDDL.

========  =========  ===========================================================
Port      Direction  Function
========  =========  ===========================================================
clk       input      modulator clock
rst_n     input      reset, active low
dout      input      modulator bitstream, sampled at the falling edge of clk
ofs_en    output     offset array enable, low for the first 32 cycles
ofs_code  output     offset code[3:0]
done      output     search finished, code held
========  =========  ===========================================================

4. Operating conditions
=======================

The IP is characterised at the four corners below. Resistors, capacitors
and wire loads follow the process corner, and the logic supply follows
the analog supply.

=========  =======  ==========  ===========  ==============  ==================
Corner     Process  VDD (V)     VDDL (V)     Temperature     Resistors, caps
=========  =======  ==========  ===========  ==============  ==================
tt         tt       3.3         1.2          27 C            typical
ss_hot     ss       3.0         1.08         125 C           worst case
ss_cold    ss       3.0         1.08         -40 C           worst case
ff_cold    ff       3.6         1.32         -40 C           best case
=========  =======  ==========  ===========  ==============  ==================

The bench drives the IP with a 2.56 MHz clock with real edges, the
reference from a real source impedance, a 10 uA bias current and a
bridge of 1 kOhm a side.

5. Calibration
==============

After reset cal_ctrl holds OFS_EN low for 32 cycles, in which the
untrimmed offset can be read. It then raises OFS_EN and decides bits 3
down to 0. Each trial code is held for 4 cycles before 32 cycles of DOUT
are counted with weights 1 to 16 to 1 into an accumulator that starts at
+7, half a step of the 272-count full scale, so the decision rounds to
the nearest level. The search takes 176 cycles from reset (69 us) and
then raises done with the final code. A +0.35 V bridge offset needs code
14.

6. Overstress
=============

The PDK's sg13_hv models state a maximum drain-source voltage of 3.3 V.
At the 3.6 V supply every device that sees the whole supply (clock
drivers, switch gates and level shifter outputs) is overstressed. The
stress bench measured a peak |VGS| of 3.69 V and a peak |VDS| of 3.69 V
at ff_cold, and no terminal pair beyond the supply by more than 0.094 V
(CI run of 4a4c082, transistors with the extracted first integrator).
The same deck run once at a 50 ps maximum step gave 0.094 V as well.
Those devices use the lengths that the process specification rates for
3.3 V. Lifetime at 3.6 V is a reliability limit that this simulation
does not show, and it is not characterised here.

7. Characteristics
==================

The table in section 7.1 holds every figure of the sign-off run at each
corner, with the netlist it comes from. The first integrator (OTA A, its
switches and capacitors, and the offset array) is simulated from its
extracted layout (capacitance only) wherever a bench holds it, and every
other block from its schematic with junction areas and estimated wire
loads. Rows from the model take their parameters from block simulations
of the same run at the same corner. The OTA noise in the model is an
estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient.

The wire resistance of OTA A is left out of CI. One resistance and
capacitance extraction of OTA A, run outside CI in a copy of the
int1_step deck at ss_hot, settles in 139.64 ns against 138.63 ns for the
capacitance-only extraction of the same layout (160 ns limit).

7.1 Sign-off figures
--------------------

The table below is generated from the sign-off run that it names. A
mismatch row gives the range of its samples, and a sigma row the sigma
over its samples.

.. include:: datasheet_figures.rst

7.2 Model
---------

The peak SNDR row is taken from the model at ss_hot, on a 996.1 Hz tone
(51 cycles in 2^17 samples, the odd count nearest 1 kHz) in the 10 kHz
band with a Hann window, with the offset code that the calibration logic
picks on the model for a zero bridge offset. The peak is the power mean
of five noise seeds at the best level of the sweep. The records below
hold the full sweeps, each naming its run.

==============================  ============================================================
Record                          Contents
==============================  ============================================================
doc/sndr_sweep.rst              SNDR, SFDR and ENOB against amplitude at tt and ss_hot
doc/cal_sweep.rst               calibration residual against bridge offset at every corner
doc/mismatch_model.rst          peak SNDR and zero-input sinc2 mean over 40 mismatch seeds
doc/mismatch.rst                40 mismatch samples of each block bench (transistors)
doc/crossings.rst               block benches at the crossings of the operating ranges
==============================  ============================================================

The model covers finite OTA gain over the output swing (a table from a
DC sweep of each OTA, which also sets the output range at which each
integrator clips), slewing and linear settling in each phase (from the
step response of each integrator), kT/C noise of every sampling branch
including the array's 0.8 pF, OTA A's white and flicker noise referred
through (Cs + Cd + Ca + Cp) / Cs, capacitor mismatch, the comparator's
offset and hysteresis, and the array driven by its code. It leaves out
charge injection, OTA offsets and OTA B's input capacitance in the
second integrator's gain error, and it takes OTA A's phase 1 settling
from its phase 2 time constant.

8. Curves
=========

The curves are generated by ``make datasheet`` (tools/datasheet_plots.py)
from the records, the sign-off run's values and two block runs at tt,
and each names its run in its title.

.. figure:: datasheet/ota1_loop.png

   OTA A differential loop gain and phase in phase 1, with Ci at its
   input and the second integrator's sampling capacitors at its output,
   tt, extracted layout.

.. figure:: datasheet/int1_step.png

   First integrator output over full-reference steps (D toggling every
   cycle at zero input), tt, extracted layout.

.. figure:: datasheet/spectrum_peak.png

   Output spectrum at the peak SNDR, ss_hot, model.

.. figure:: datasheet/sndr_amplitude.png

   SNDR against input amplitude at tt and ss_hot, model.

.. figure:: datasheet/cal_residual.png

   Calibration residual against bridge offset at every corner, model,
   with the transistor points of the calibration rows.

.. figure:: datasheet/transfer_error.png

   Sinc2 128-cycle mean error against DC input, transistors.

.. figure:: datasheet/mismatch_model.png

   Peak SNDR and zero-input mean over 40 mismatch seeds, model.

.. figure:: datasheet/mismatch_sigma.png

   Offset sigma of each block against its limit, 40 mismatch samples,
   transistors (``make mismatch`` on commit 5b791a6). The sign-off run's
   own sigmas of 8 and 4 samples are in section 7.1.

9. Layout
=========

The first integrator is drawn in Magic Tcl from the PDK's device
generators and passes DRC and LVS in its own sign-off configuration. The
areas are listed below.

=============  ==============  ===================================================
Cell           Area            Contents
=============  ==============  ===================================================
ota1           49,549 um^2     OTA A with its switched-capacitor CMFB
int1_sc        78,732 um^2     input, DAC and integration capacitors, switches
ofs_array      59,946 um^2     15 x 53 fF a side in common centroid, switches
=============  ==============  ===================================================

.. figure:: layout/ota1.png

   OTA A.

.. figure:: layout/int1_sc.png

   First integrator switches and capacitors.

.. figure:: layout/ofs_array.png

   Offset array.
