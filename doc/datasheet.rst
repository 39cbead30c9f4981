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
stress bench measured a peak |VGS| of 3.70 V and a peak |VDS| of 3.70 V
at ff_cold, and no terminal pair beyond the supply by more than 0.1 V
(CI run of b002cbe, transistors with the extracted first integrator).
Those devices use the lengths that the process specification rates for
3.3 V. Lifetime at 3.6 V is a reliability limit that this simulation
does not show, and it is not characterised here.
