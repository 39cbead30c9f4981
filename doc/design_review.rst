.. ======================================================================
.. design_review.rst    Review findings of the modulator plan
.. ======================================================================

=====================================
Design review of the bridge modulator
=====================================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by hand calculation
and by behavioural runs of the loop equations. A second set of cases was
raised against the plan later, and each was checked against the built
circuit where one existed. The table below lists every finding, its
severity, the fix taken and the sign-off row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search held OFS_EN low until the end, so every trial code saw
       the same untrimmed input and a 0 V bridge ended at code 0 or 15.
     - serious
     - OFS_EN rises with the first trial code and stays high.
     - calibration_typical at 0 V, logic self-check at 0 V and +0.1 V
   * - R2
     - A positive-count rule truncates, so the residual spans 0 to
       53 mV and reaches 65 to 70 mV with the estimate's error.
     - serious
     - The accumulator starts at +7 of 272 counts and each trial waits
       4 cycles before counting.
     - calibration_typical, calibration, logic self-check at +93 mV
   * - R3
     - With no mismatch at zero input the SR latch can rest at its
       symmetric point, so DOUT sits at mid-level and the loop is dead.
     - serious
     - Reset sets the SR latch (D = 1). Every whole-modulator bench fails
       on a DOUT sample between 20 % and 80 % of VDDL.
     - transfer_typical and transfer at vin = 0, tests of
       bridgeadc.sample_bits
   * - R4
     - OTA A flicker noise was missing from the SNDR budget. A pair
       sized only for offset adds about 1e-9 V^2 in band.
     - serious
     - Input devices of about 170 um^2 and long current sources, held to
       70 nV/rtHz differential at 1 kHz. The .noise figure is printed.
     - ota1_dc.noise_nv_1k, sndr (model), planted fault
       ota1_small_input_pair
   * - R5
     - The CPU budget was 3.6 times too small, so the locked rows would
       need about 80 minutes on 8 cores.
     - serious
     - The whole modulator is held to 3 CPU-s a cycle, measured before
       corner work. Long benches allow 60 minutes and faults aim at
       block rows. The first cut needed reltol = 1e-4 and 8.7 CPU-s a
       cycle. A larger charge floor (chgtol = 1e-13) brings the transfer
       bench to about 4.4 CPU-s a cycle at tt. The calibration bench
       switches the offset array every cycle and takes about twice that,
       so the budget stays unmet.
     - CPU times recorded in the README; the calibration bench's cost is
       in signoff/pending
   * - R6
     - OTA A offset reaches the input times (Cs + Cd + Ca) / Cs, about
       2.4, so a 2 mV sigma breaks the DC budget.
     - moderate
     - OTA A offset sigma of at most 1 mV, and the budget carries the
       factor.
     - transfer_mismatch
   * - R7
     - A 20-cycle lead-in is shorter than start-up, and a failed
       operating point silently turns into a transient one.
     - moderate
     - A defined start on the OTA outputs, summing nodes and CMFB
       nodes, and a bench that fails when its log shows the transient
       fallback. The start is set with .ic, because .nodeset left the
       summing nodes, which have no DC path, without a solution. From
       that start the loop is settled within its first cycle on 160-cycle
       runs at four corners and +-0.5 V (doc/lead_in.rst), and the
       transfer and calibration decks keep an 8-cycle lead-in.
     - transfer rows, lead-in record, tests of bridgeadc.op_fell_back
   * - R8
     - At 3.6 V every device across the whole supply exceeds the kit's
       3.3 V drain-source rating.
     - moderate
     - Every device with the whole supply across a junction or its
       gate uses a length of 0.5 um or more. The stress bench prints
       the peak terminal voltages at ff_cold against the 3.3 V rating.
       The datasheet states the overstress with the stress bench's
       peak figures.
     - peak_vgs and peak_vds (printed), datasheet section 6
   * - R9
     - Nothing set the common mode of either OTA's summing nodes. The
       DAC bottom plates were only shorted in phase 1, so any level was
       an equilibrium.
     - serious
     - Both integrators put the DAC bottom plates on VCM in phase 1, and
       the offset array's plates sit on VCM whenever they are not on a
       reference. The start-up bench also tracks the first
       integrator's summing-node common mode, which settles at 1.488 V
       at tt (signoff sim startup, schematic).
     - startup
   * - R10
     - OTA A phase margin was budgeted in phase 2 only. In phase 1 the
       feedback factor rises to about 0.93 and the margin can fall
       below 60 degrees.
     - moderate
     - ota1_loop and ota2_loop close the loop in both phase
       configurations, each with its own switched load, and report the
       lower margin. Phase 1 is the lower one for OTA A: 76.9 degrees
       against 102.9 in phase 2 at tt (signoff sim ota1_loop, schematic).
     - ota1_phase_margin, ota2_phase_margin and their common-mode rows
   * - R11
     - One CI run cost 597 CPU-minutes (92 minutes on 8 cores, CI run of
       ef539ad), against CI's 120-minute limit, with transfer at 4.3 to
       6.7 CPU-s a cycle and calibration at 9.7 to 14.6.
     - serious
     - One solver include for the whole-modulator decks, the offset
       sweep in one run a corner (47 to about 8 CPU-minutes), a shorter
       transfer lead-in and start-up run. Every faster option set tried
       stopped in a full-length transfer run, and the calibration bench's
       extra steps come from any event-driven instance, so the budget of
       2.5 and 3 CPU-s a cycle stays unmet (doc/failures.rst).
     - CPU times in the README, cpu_budget in signoff/pending
   * - R12
     - The clock level shifter's latch nodes drove their loads directly,
       so CLKHB dipped below ground at ff_cold and its pmos saw 4.09 V,
       0.49 V beyond the supply (stress bench in the CI run of ef539ad).
     - moderate
     - Output inverters and 38 fF kick loads on the latch nodes, and
       kick loads on the comparator's and dac_ctrl's floating stack
       nodes. The largest terminal voltage beyond the supply fell to
       0.099 V at ff_cold (signoff sim stress, schematic).
     - over_supply at every corner, with peak_vgs and peak_vds printed
       against the 3.3 V rating at ff_cold
   * - R13
     - int1_settling stood at 152.1 ns against 160 ns at ss_hot on the
       schematic, too little room for the drawn integrator's wiring.
     - moderate
     - OTA A's tail went to 120 uA with the folding sources carrying the
       whole tail: 132.96 ns at ss_hot and 133.51 ns at ss_cold on the
       schematic (signoff sim int1_step).
     - int1_settling on the extracted first integrator at every corner,
       and int1_settling_mismatch
   * - R14
     - The transfer rows run with OFS_EN low, while in normal operation
       the array is enabled at the code that the search found, so no
       transfer row converts with the array moving charge.
     - moderate
     - The calibration read-out is a conversion with the array enabled
       at the found code, and its residual is held at every corner and
       at three offsets at tt. ofs_sweep holds each code's correction
       through the first integrator. A DC transfer sweep with the array
       enabled is not run on transistors. The model's SNDR bench runs
       with the array enabled at the code that the search picks on the
       model.
     - calibration, calibration_typical, ofs_step_min, ofs_step_max,
       sndr (model)

2. Review of the built circuits
===============================

Every cell, bench, layout script and the model were read against the
CI run of 2b0d195. No serious fault was found. The findings below were
mended, and each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Eleven devices lay outside the sg13_hv model's stated range of
       0.30 to 10 um a finger: OTA A's input pair (18.75 um fingers),
       the clock generator's eight line-driver pmos (20 um) and
       ls_down's output pmos (16 um).
     - minor
     - The same widths in 9.375, 5 and 8 um fingers, and OTA A
       redrawn with 32 fingers a device in two rows.
     - tests/test_devices.py, which reads the range from the kit's
       cornerMOShv.lib header and checks every cell under spice/
   * - R16
     - OTA A's supply columns were 0.3 um wide (23 and 27 Ohm) with each
       guard ring tied at one corner. The input row's tracks coupled INP
       to TAIL by 24.7 fF against 16.0 fF for INN, and FOLDN to TAIL by
       24.9 against 16.2 fF, and the CMFB tracks ran under different
       capacitors.
     - minor
     - 2 um supply columns, via stacks along each ring, the track orders
       INP TAIL INN and FOLDN TAIL FOLDP with a rail track at each end of
       every group, and a mirrored CMFB channel that passes under no
       plate. A capacitance extraction with every coupling gives 35.12
       against 34.75 fF and 34.67 against 34.39 fF for the two pairs.
       One resistance and capacitance extraction, run outside CI, moves
       int1_settling at ss_hot from 138.63 to 139.64 ns.
     - ota1 configuration, ota1 and int1 rows on the extracted cell
   * - R17
     - int1_sc's bottom-plate tracks took nets in alphabetical order at
       the top-plate heights, so SUMP coupled 5.2 fF to OUTN against
       1.8 fF for SUMN to OUTP.
     - minor
     - P and N tracks mirrored, and pairs that overlap swap tracks at
       the array's centre: 2.24 against 2.45 fF for the same pair, and
       no P and N coupling differs by more than 0.36 fF.
     - int1_sc configuration, int1_charge_gain, transfer rows
   * - R18
     - No run had VDDL at 1.08 V with VDD at 3.6 V, where ls_up's
       cross-coupled loads are strongest against its pull-downs.
     - minor
     - None needed. At ss and sf, -40 C, the shifter switches in 6.13
       and 5.03 ns, and in at most 6.46 ns over six mismatch samples.
     - crossings record (ss_cold_high_low, sf_cold_high_low)
   * - R19
     - over_supply read 0.0991 V at ff_cold at CI's 1.5 ns step. At a
       50 ps step the clock generator's N1M dipped 0.144 V below ground,
       kicked through the gates of XMN1M and XMP1A by the 64 ps fall of
       CLKB.
     - moderate
     - 25 fF on N1M and on its phase-2 twin N2M. over_supply reads
       0.0935 V at ff_cold at the CI settings and 0.0942 V at a 50 ps
       step with the default chgtol (stress deck run once outside CI),
       with the peak now in the comparator's and the clock generator's
       driven nodes.
     - over_supply, clockgen rows
   * - R20
     - The comparator bench's operating point converged only through
       the transient fallback at ff_cold, ss_cold and in mismatch
       samples, because dac_ctrl's stack nodes sat between two off
       devices.
     - minor
     - The bench holds PHI2D high for its first 20 ns, so both stack
       nodes have a DC path. No corner or sample falls back.
     - comparator rows
   * - R21
     - Comments disagreed with the numbers: the comparator's preamp
       pole, the int1_step settling band and the transfer lead-in of R7.
     - minor
     - The preamp pole is 63 to 81 MHz in an AC run, the band is
       0.125 mV of the 0.25 V step, and R7 gives the lead-in kept.
     - none
   * - R22
     - One CI run took 742 CPU-minutes and 96 minutes on 8 cores, close
       to CI's 120-minute limit.
     - moderate
     - Transfer and calibration lead-ins of 8 cycles (doc/lead_in.rst),
       a cut of 24 cycles from each of 21 long runs.
     - cpu_budget in signoff/pending, README section 5
