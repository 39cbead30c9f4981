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
     - A 40-cycle lead-in, a defined start on the OTA outputs, summing
       nodes and CMFB nodes, and a bench that fails when its log shows
       the transient fallback. The start is set with .ic, because
       .nodeset left the summing nodes, which have no DC path, without
       a solution.
     - transfer rows, tests of bridgeadc.op_fell_back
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
