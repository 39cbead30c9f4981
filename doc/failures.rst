.. ======================================================================
.. failures.rst    Design failures met while building the modulator
.. ======================================================================

========================
Design failures and fixes
========================

Each entry is a failure met while building the first cut at the typical
corner, with its cause and the fix taken. Figures are from schematic
runs with the kit's models unless an entry says otherwise.

Whole modulator
===============

Operating point with .nodeset on the summing nodes
   *Failure:* the operating point of the integrators came out as NaN
   with .nodeset on the OTA outputs, summing nodes and CMFB nodes.
   *Cause:* the summing nodes have no DC path at all (only capacitors
   and open switches reach them), so the solver has nothing to pull them
   to once the .nodeset is released.
   *Fix:* every bench that holds an integrator sets the OTA outputs,
   summing nodes and CMFB control nodes with .ic. The initial
   conditions are held through the operating point and released at the
   first time step.

Time step too small at the start of phase 1
   *Failure:* whole-modulator runs stopped with "Timestep too small"
   after 15 to 90 cycles with the default tolerances, and about once in
   600 cycles with reltol = 1e-4 (two of the six calibration runs of one
   sign-off). The stop comes 2 to 20 ns after a clock edge, as the
   phases and the strobe switch.
   *Cause:* a long step (about 2 ns or more) taken into those edges
   fails, and from that point no smaller step converges. The node that
   ngspice names is only the first node in its list that fails (the
   supply, then VREFP once the supplies were ideal). No option recovers
   from the failed step: itl4 up to 1000, KLU or sparse, pivot settings,
   gmin, rshunt, trapezoidal or first-order integration, and cap_cmim
   without its series resistor all stop at the same instant in a short
   run. The stop also comes with the clock generator replaced by ideal
   phase sources and with the DOUT stage removed, so it is not one
   block. The root cause inside the solver or the device models was not
   found. Looser charge tolerances make it worse (chgtol = 3e-13 and
   1e-12 stopped within 70 cycles even with reltol = 1e-4).
   *Fix:* reltol = 1e-4 in every bench, and in the whole-modulator
   decks chgtol = 1e-13, which cuts the steps a cycle from 786 to 425,
   and five pulse sources in benches/supplies.inc that drive nothing and
   whose corners are breakpoints every 1.5 ns from 2 to 30 ns after each
   clock edge. With reltol = 1e-4 and chgtol = 1e-13 nine transfer runs
   of 168 cycles at all four corners and two calibration runs at tt
   finished, with the same sinc2 means as before, at 4.4 CPU-s a cycle
   at tt. The breakpoints alone let the default reltol run five transfer
   runs to the end, but with chgtol = 1e-13 added, four of fifteen
   transfer runs of one sign-off still stopped 19 to 20 ns after the
   rising clock edge, where the comparator decides, and every start-up
   run stopped during the supply ramp. The supplies stay ideal sources
   in the benches.

Calibration run past its time-out
   *Failure:* the calibration bench at tt was stopped by signoff after
   60 minutes, before its 248 cycles were done.
   *Cause:* reltol = 1e-4 cost about 9 CPU-s a cycle, and the calibration
   bench takes about twice the transfer bench's steps a cycle because
   the offset array and the logic switch every cycle.
   *Fix:* the sign-off configuration doubles every time-out
   (patience = 2), and the pacing breakpoints above cut the cost.

CI past its time limit
   *Failure:* one whole sign-off took 148 minutes on 8 cores, against
   CI's limit of 120.
   *Cause:* 831 CPU-minutes, 480 of them in the six calibration runs,
   at reltol = 1e-4 (8.7 CPU-s a cycle in the transfer bench, twice
   that in the calibration bench). The calibration runs were queued
   behind the transfer runs, so the last one ended near the end.
   *Fix:* the charge floor and pacing breakpoints above. The time of
   each long bench is recorded in the README.

Settling bench toggled D inside phase 2
   *Failure:* the first int1_step run reported a 756 mV step and no
   settling within phase 2.
   *Cause:* the bench's D source switched 3 ns after the rising clock
   edge, before phi2d fell, so the DAC moved charge at the end of every
   phase 2.
   *Fix:* D switches 40 ns into phase 1, after phi2d has fallen, as the
   comparator's SR latch does after the strobe.

First integrator settling at ss_hot
   *Failure:* int1_step gave 160.3 ns at ss_hot against the 160 ns
   limit, after the switches moved to 0.5 um channels.
   *Cause:* the longer channels raised every transmission gate's
   resistance by about a tenth, and two gates sit in series with Cs in
   phase 2.
   *Fix:* the first integrator's gates grew to 3.5u/7u; 153.1 ns at
   ss_hot.

Settling margin too thin for the drawn integrator
   *Failure:* int1_settling stood at 152.1 ns against 160 ns at ss_hot on
   the schematic, which left no room for the wiring of the drawn cell.
   *Cause:* OTA A slewed for most of the step at its 80 uA tail, and
   its folding sources carried only part of the tail, so a cascode
   starved while slewing.
   *Fix:* the tail went to 120 uA and the folding sources to the whole
   tail (300u/5u), with the cascodes and sinks scaled to match. On the
   schematic int1_step gave 132.96 ns at ss_hot and 133.51 ns at ss_cold,
   and ota1_dc 82.6 dB worst gain and 58.0 nV/rtHz at ss_hot
   (``signoff sim`` runs of int1_step and ota1_dc).

Settling bench operating point at ss_cold
   *Failure:* int1_step at ss_cold gave no figure. Its operating point
   failed gmin and source stepping and fell back to a transient one,
   which the settling post-processing refuses. This happened with the
   schematic OTA A and the extracted one alike.
   *Cause:* not found inside the solver. A resistive path from every
   node to ground is enough for the operating point to converge.
   *Fix:* the bench sets rshunt to 1 TOhm. At ss_cold int1_step gave
   131.99 ns with the schematic OTA A and 133.90 ns with the extracted
   one, and 133.49 ns extracted at ss_hot (``signoff sim`` runs of
   int1_step).

First integrator layout
=======================

Offset array bit 0 heavy in the layout
   *Failure:* the extracted offset array coupled 3.06 fF from bit 0's
   bottom plate (BP0) to TOPP, 5.8 % of bit 0's 53 fF, so every odd code
   step came out larger than the even ones.
   *Cause:* the top-plate spine ran beside bit 0's bottom-plate spine,
   and bottom-plate tracks on Metal4 shared channel heights with the
   top-plate tracks on TopMetal2.
   *Fix:* the top-plate spine is the innermost, next to bit 3, and the
   bottom-plate tracks fill each channel from the top while the top-plate
   tracks fill it from the bottom. BP0 to TOPP fell to 0.81 fF, and the
   ofs_charge bench on the extracted array gives steps of 53.59 to
   54.27 mV at tt (52.96 to 52.97 mV on the schematic).

Offset array charge read at a held top plate
   *Failure:* the first ofs_charge bench gave steps of 41.7 to 57.4 mV
   on the schematic at tt, where the ofs_sweep bench, with the array in
   the first integrator, gives 52.95 to 52.98 mV on the schematic.
   *Cause:* the bench held the top plates on VCM through 0 V sources in
   both phases, so the charge injected by each bit's phase-1 switch as
   it opened was counted once per bit, whatever the bit's size. The
   integrator opens its top-plate switches first, which leaves that
   charge out. The current through 10 Ohm switches was also integrated
   with too few points, and the 2 pF reference charge moved by 2 %
   between runs.
   *Fix:* the top plates are switched on the early phases, and the
   charge is read as the output step of ideal integrators.

Floating plates in the charge-gain operating point
   *Failure:* the int1_gain operating point converged only through
   ngspice's transient fallback.
   *Cause:* every phase source starts low, so at the operating point
   all switches are open and the capacitor plates have no DC path.
   *Fix:* the phase-1 sources start high, so the operating point is
   taken with every plate on a driven node. A shunt resistance to
   ground (rshunt) did not help, since the ideal amplifiers multiply its
   pull on the summing nodes by 1e6.

Ring ties of the redrawn OTA A too close for the metal rules
   *Failure:* the first DRC of the redrawn OTA A found M2.b and M3.b
   spacing errors at the guard-ring ties.
   *Cause:* the via stacks along each ring were placed 0.8 um apart, so
   their Metal2 and Metal3 pads came closer than the spacing rules allow.
   *Fix:* the stacks sit 1 to 2 um apart, each with its own Metal3 tie
   to the rail column. DRC and LVS then passed.

Stacked centre crossings in int1_sc
   *Failure:* the first mirrored int1_sc left SUMP to OUTN at 3.77 fF
   against 4.81 fF for SUMN to OUTP.
   *Cause:* the SUM and OUT pairs swapped tracks at the same place, so
   one crossing lay over the other and could not be even in layers.
   *Fix:* SUM takes the lowest TopMetal2 slots and OUT the highest
   Metal4 slots, so the crossings are not stacked: 2.24 against 2.45 fF.

OTA A wire resistance outside CI
   *Failure:* none; the benches simulate the drawn cells with
   capacitance only, so OTA A's wire resistance was not known.
   *Run:* one resistance and capacitance extraction of the redrawn OTA A
   (Magic extresist, 6843 resistors and 2707 capacitors) put in place of
   the capacitance-only netlist in a copy of the int1_step deck at
   ss_hot. It settles in 139.64 ns against 138.63 ns with capacitance
   only (568 and 218 CPU-s). The 1 ns is the wire resistance that CI does
   not see, inside the row's 160 ns.

Ground capacitance differs between hierarchical and flat extraction
   *Seen, not mended:* Magic extracts the same int1_sc layout with
   65.8 fF from OUTP to VSS and 60.2 fF from OUTN when the cell is
   extracted hierarchically, as the sign-off extraction does, and with
   102.0 fF on both when it is flattened first. Couplings between signal
   nets agree to four decimals. A mirrored copy of the layout gives the
   same hierarchical figures, so the P and N difference is not in the
   drawing. Which extraction is right was not settled. The couplings
   quoted in this section come from flattened extractions.

Run time of the whole-modulator benches
========================================

The whole-modulator decks take their solver options, maximum step and
pacing breakpoints from one include (benches/solver.inc). Figures below
are from schematic runs of signoff sim, timed with /usr/bin/time (user
plus system) on a shared 8-core machine with other simulations running,
so they compare only roughly with each other. CPU seconds a cycle
include the operating point.

Looser solver settings stop at ff_cold
   *Failure:* every option set tried that was faster than reltol = 1e-4
   with a 20 ns maximum step stopped with "Timestep too small" in at
   least one full-length transfer run. The table lists each attempt,
   with the pacing breakpoints and chgtol = 1e-13 in all of them and
   rshunt = 1e12 in all but the first.

   .. list-table::
      :header-rows: 1

      * - Options (gear)
        - Corner
        - vin (V)
        - Cycles run
        - CPU-s
        - CPU-s a cycle
        - Result
      * - reltol 1e-3, 20 ns
        - ff_cold
        - 0.3
        - 138 of 168
        - 594
        - 4.3
        - stopped at 54.11 us
      * - reltol 1e-3, trtol 50, 5 ns
        - tt
        - 0.5
        - 14 of 168
        - 30
        - 2.1
        - stopped at 5.474 us
      * - reltol 3e-4, trtol 50, 5 ns
        - tt
        - 0.5
        - 168
        - 404
        - 2.4
        - finished, sinc2 mean 0.5000
      * - reltol 3e-4, trtol 50, 5 ns
        - ff_cold
        - 0.3
        - 55 of 168
        - 153
        - 2.8
        - stopped at 21.69 us
      * - reltol 1e-4, trtol 50, 5 ns
        - tt
        - 0.5
        - 168
        - 461
        - 2.7
        - finished, sinc2 mean 0.5000
      * - reltol 1e-4, trtol 50, 5 ns
        - ff_cold
        - 0.3
        - 127 of 168
        - 403
        - 3.2
        - stopped at 49.81 us
      * - reltol 1e-4, 20 ns (taken)
        - ff_cold
        - 0.3
        - 160
        - 777
        - 4.9
        - finished, sinc2 mean 0.2995
      * - reltol 1e-4, 20 ns (taken)
        - ss_cold
        - 0.37
        - 160
        - 764
        - 4.8
        - finished, sinc2 mean 0.3697
      * - reltol 1e-4, 20 ns (taken)
        - ss_hot
        - 0.37
        - 160
        - 850
        - 5.3
        - finished, sinc2 mean 0.3697
      * - reltol 1e-4, 20 ns (taken)
        - tt
        - 0
        - 160
        - 826
        - 5.2
        - finished, sinc2 mean 0.0000
      * - reltol 1e-4, 20 ns (taken)
        - tt
        - -0.5
        - 160
        - 814
        - 5.1
        - finished, sinc2 mean -0.5000
      * - reltol 1e-4, 20 ns (taken)
        - ff_cold
        - 0.5
        - 160
        - 824
        - 5.2
        - finished, sinc2 mean 0.4995

   Every stop came 5 to 10 ns after a clock edge, inside the paced
   window, and names vrefp, which says nothing of the cause (the same
   holds for the stops in the entry on the start of phase 1).
   *Cause:* not found. The stop moves with any change of options or
   circuit, so a short run that passes proves nothing, and a set is
   taken only on full-length runs.
   *Fix:* the whole-modulator decks keep reltol = 1e-4, the default
   trtol, a 20 ns maximum step and the pacing breakpoints; only the
   calibration and start-up decks take reltol 1e-3 (entries below). The cost a cycle
   stays above the plan's budget (signoff/pending).

Operating point at ss_cold after the kick loads
   *Failure:* with the kick-load capacitors in the comparator and
   dac_ctrl, the operating point of the stress and transfer decks failed
   at ss_cold. Gmin stepping, source stepping and the transient
   operating point all ended in "Timestep too small" with every node
   NaN. tt, ss_hot and ff_cold were not affected.
   *Cause:* at -40 C on slow models, nodes between two off switches (the
   capacitor bottom plates in int1_sc, the SR and DAC stack nodes) have
   almost no DC path, and the solver loses them. gminsteps = 100 and
   srcsteps = 100 with itl6 = 200 did not help.
   *Fix:* rshunt = 1e12 in benches/solver.inc puts 1 pS from every node
   to ground. The stress deck at ss_cold then converges in dynamic gmin
   stepping, and so does the transfer deck. The shunts pass 1.5 pA at
   the summing nodes, equal on both sides, against the microamperes the
   sampling capacitors carry.

KLU instead of the sparse solver
   *Failure:* the whole modulator on the extracted first integrator
   costs about 7.4 CPU-s a cycle in transfer against 4.8 on the
   schematic, so the CPU budget moved further out of reach.
   *Attempt:* ``.option klu`` added to the shared solver settings in a
   copy of commit edb5fa3. Three transfer runs at ff_cold (vin -0.5, 0
   and +0.5 V, 160 cycles, run side by side with the unchanged set on a
   machine carrying 9 to 11 simulations) took 3806 CPU-s against 4340
   (12 % less), with identical sinc2 means (-0.5024, 0, 0.50192). The
   calibration run at tt with +0.35 V had not finished after 63 CPU-min,
   while the unchanged set finished it in 72 CPU-min on the same loaded
   machine (residual 3.79 mV, code 14).
   *Result:* taken after the whole set finished on commit f67a53c:
   calibration at all four corners at +0.35 V (residuals 3.79, 3.79,
   1.89 and 0 mV at tt, ss_hot, ss_cold and ff_cold, code 14 each) and
   at tt at -0.35 and 0 V (3.79 and 26.5 mV; these two points were not
   rerun with the sparse solver on this commit), 3718 CPU-s a calibration run at tt against 4324; transfer at
   ss_cold +0.5 V (error 0.0014, 1364 CPU-s); start-up at tt (9.38 us,
   289 CPU-s, no gain there). The CPU figures stay in signoff/pending as
   cpu_budget.

Reltol 1e-3 on the mended circuit
   *Failure:* the landing CI run of 7c01edf did not finish within its
   120 minutes. Single runs of the same commit took about 9 CPU-s a
   cycle in transfer and 14 to 16 in calibration.
   *Attempt:* reltol 1e-3 in benches/solver.inc, everything else as
   before (gear, KLU, chgtol 1e-13, rshunt 1e12, 20 ns maximum step, the
   pacing sources), on the decks of 7c01edf with the extracted first
   integrator. The same set had stopped at 54.11 us at ff_cold on the
   schematic before the gate lines were held within the supply (entry
   above); on the present circuit it finished every single run tried. Full
   transfer runs of 160 cycles, six to ten runs at a time on 8 cores:

   .. list-table::
      :header-rows: 1

      * - Corner
        - vin (V)
        - CPU-s
        - CPU-s a cycle
        - sinc2 mean
        - Against reltol 1e-4
      * - ff_cold
        - 0.3
        - 738
        - 4.6
        - 0.300962
        - same DOUT bit in all 160 cycles (1468 CPU-s at 1e-4)
      * - ff_cold
        - -0.5
        - 671
        - 4.2
        - -0.502404
        - same mean as the KLU entry above
      * - ff_cold
        - 0.5
        - 692
        - 4.3
        - 0.501923
        - same mean as the KLU entry above
      * - tt
        - -0.5
        - 693
        - 4.3
        - -0.501442
        - same DOUT bit in all 160 cycles (CI run of 43aa0e7)
      * - tt
        - 0.5
        - 711
        - 4.4
        - 0.501442
        - same mean; 4 of 160 bits differ (CI run of 43aa0e7)
      * - ss_hot
        - -0.5
        - 688
        - 4.3
        - -0.501442
        - same DOUT bit in all 160 cycles (CI run of 43aa0e7)
      * - ss_hot
        - 0.5
        - 683
        - 4.3
        - 0.500962
        - not run at 1e-4 on this circuit
      * - ss_cold
        - -0.5
        - 672
        - 4.2
        - -0.501923
        - not run at 1e-4 on this circuit
      * - ss_cold
        - 0.5
        - 667
        - 4.2
        - 0.501442
        - same mean as the KLU entry above

   Tried beside it at ff_cold, vin 0.3 V: reltol 3e-4 (1028 CPU-s, same
   bits); reltol 1e-3 with abstol 1e-10 and vntol 1e-5 (663 CPU-s, 4 %
   fewer iterations, same mean but 38 bits different, not taken);
   reltol 1e-3 with half as many pacing breakpoints (3 ns apart), which
   stopped with a time step too small at 4.89 us; reltol 1e-3 without
   the pacing sources, which stopped at 1.77 us; reltol 1e-4 without
   them, which stopped at 32.2 us. The pacing sources therefore stay.
   Start-up at reltol 1e-3 (signoff sim, four corners): 9.38, 9.38,
   9.38 and 8.98 us at tt, ss_hot, ss_cold and ff_cold.
   *Result:* taken for every whole-modulator deck in commit eee8a8b,
   whose CI run on a clean clone took 57 minutes and 441 CPU-minutes
   against more than 120 minutes before. In that run one transfer run
   of 15, the second mismatch sample at tt with vin 0, stopped with a
   time step too small at 26.77 us (node vrefp named), and the spec
   check failed. The same deck cut to 72 cycles, run again: reltol 1e-3
   with a 20 ns maximum step stopped at the same instant; with 5 ns it
   stopped at 5.29 us; with 7 ns or 10 ns, and reltol 3e-4 or 5e-4 with
   20 ns, it finished. A smaller maximum step is therefore no cure, and
   the stop stays a matter of chance at reltol 1e-3: one stop in 26
   transfer runs, none in eight calibration, eight start-up and two
   power runs. At reltol 1e-3 the pacing breakpoints alone force about
   150 of the 330 time points a transfer cycle, and matrix loads of the
   505 PSP devices take 85 % of the time.
   *Fix:* benches/solver.inc returns to reltol 1e-4, which has finished
   every full-length run on record, and only the calibration deck, whose
   runs are the longest of CI, takes reltol 1e-3 after the include. Its
   eight runs at 1e-3 gave the same codes as at 1e-4, with residuals
   within 3.8 mV of those at 1e-4. The stress bench, briefly held at
   1e-4 by its own option while the include was at 1e-3, needs no option
   of its own again.

Start-up run stopped in the supply ramp at ff_cold
   *Failure:* in the CI run of b1a162b the start-up run at ff_cold
   (reltol 1e-4, KLU, 5 ns maximum step) stopped with a time step too
   small at 0.33 us, during the supply ramp, naming vrefp. The last
   start-up run at ff_cold before it, on edb5fa3, used the sparse solver
   and finished; KLU came in after it and had been tried on start-up at
   tt only.
   *Fix:* the start-up deck takes reltol 1e-3 after the include, as the
   calibration deck does. At 1e-3 all eight start-up runs tried finished
   (four corners in a signoff sim of 7c01edf's decks and four in the CI
   run of eee8a8b), at 8.98 to 9.38 us and 134 CPU-s at tt against 289
   at 1e-4. The cause of the stop was not looked for.

Calibration bench takes 2.4 times the steps of the transfer bench
   *Failure:* the calibration bench took 769 accepted and 239 rejected
   time points a cycle against 322 and 24 for the same deck without the
   logic (tt, 12 cycles, reltol 3e-4, trtol 50, 5 ns, logic released in
   the third cycle).
   *Cause:* the presence of any XSPICE event-driven instance. The extra
   points are all in the paced windows after the clock edges, where the
   median step fell from 0.28 ns to 0.05 ns. The 12 cycles took 12092 to
   12099 time points (12099 as built) with the dac_bridge outputs
   removed, with the d_cosim instance removed, with a 20 ns d_cosim
   delay, with adc_bridge thresholds at 40 % and 60 % of VDDL, and with
   a single adc_bridge on the static VDDL line and nothing else digital.
   Without the pacing sources the same single bridge still took 663
   points a cycle.
   *Fix:* none found in the bench. Slower bridge edges, fewer bridged
   signals or a later drive of the code cannot help, because a bridge
   that never toggles costs the same.
   *Measured again* on 7c01edf at reltol 1e-3 (tt, vin 0.35 V, 12
   cycles): the transfer deck took 3887 accepted and 561 rejected time
   points; the same deck with one adc_bridge on the static VDDL line, or
   on ground, and nothing else digital took 6421 and 1758 in both cases.
   The extra points sit in the paced windows where the circuit switches
   (median step there 0.16 ns without the bridge, 0.07 ns with it).
   Parts of ngspice's dctran.c and the adc_bridge, dac_bridge and
   d_cosim code models (public versions, not necessarily those of
   ngspice 45) were read, and no cause was found in them. The full calibration
   runs at reltol 1e-3 (+0.35 V, 272 cycles, two at a time beside six
   transfer runs) took 1989 CPU-s at tt (7.3 CPU-s a cycle, 552 accepted
   points a cycle against 327 in transfer; residual 0 mV, code 14,
   untrimmed 360.3 mV) and 2034 CPU-s at ff_cold (3.79 mV, code 14,
   untrimmed 345.6 mV). The calibration bench stays at 1.7 times the
   transfer bench's cost a cycle against the 1.2 aimed at
   (signoff/pending, cpu_budget).

Start-up bench over its CPU budget
   *Failure:* with the settings taken, the start-up bench cost 661 CPU-s
   over its four corners (tt 173, ss_hot 164, ss_cold 164, ff_cold 161)
   against a budget of 600, although its run was cut from 20 us to 13 us.
   *Cause:* after the 1 us ramp the bench is a converting modulator, and
   it pays the transfer bench's cost a cycle for its 33 cycles.
   *Fix:* none beyond the shorter run. The figures on these runs are
   9.38, 10.16, 9.77 and 9.38 us. Longer runs gave the same at ss_cold
   and ff_cold and one cycle more (9.77 us) at tt.

Calibration run without the cosim library
   *Failure:* with build/cosim/cal_ctrl_cosim.so missing, ngspice printed
   the load error at set-up and ran the whole transient without the
   logic.
   *Fix:* the deck's control block opens the library with Python before
   the run and quits with exit code 1 and the message "build it with make
   cosim" when it cannot. signoff then fails the four calibration runs of
   a corner in 3 CPU-seconds.

Comparator
==========

SR latch driven from unequal loads
   *Failure:* the comparator showed an offset in its block bench with no
   mismatch.
   *Cause:* the SR latch gates loaded the two regenerative nodes
   differently, so the latch resolved one way earlier.
   *Fix:* equal inverters on both latch nodes feed the SR latch, and the
   latch now shows less than 0.2 mV of hysteresis at typical.

Stack and latch nodes beyond the supply at ff_cold
   *Failure:* with the level shifter mended, the stress bench still
   found comparator and DAC-gating devices at 3.8 to 4.0 V at ff_cold.
   *Cause:* the internal nodes of the SR latch's series stacks and of the
   dac_ctrl gates float while their stack is off, and each clock edge
   couples gate charge into them.
   *Fix:* cap_cmim kick loads on those nodes: 50 fF on the
   regenerative outputs, 25 fF on the preamplifier's loads, 150 fF on
   the SR stack nodes and the dac_ctrl stack nodes, and 100 fF on D and
   Db. The largest terminal voltage beyond the supply is now 0.099 V
   at ff_cold (3.699 V on a clock generator start gate) and 0.089 V at
   tt (``signoff sim`` runs of stress, schematic), and it is held by
   the over_supply row at every corner. The comparator's decision time
   at ss_hot went from 3.21 ns to 8.01 ns with these loads, against the
   20 ns row.

Comparator bench lost its threshold under mismatch
   *Failure:* three of four mismatch samples of the comparator bench
   failed, because their thresholds fell outside the bench's +-3 mV
   ramp and the decision cycles at +-1 mV about 0 V did not flip D.
   *Cause:* the comparator's offset sigma is about 5 mV at tt (four
   samples), so the bench's fixed input program only suited the
   unmatched netlist.
   *Fix:* the bench runs three passes in one sample: a coarse ramp of
   2 mV a cycle over +-20 mV, a fine ramp of 0.2 mV a cycle over +-3 mV
   about the coarse threshold, and the decision cycles at +-1 mV about
   the fine threshold. A run costs about 50 CPU-s at tt against 35.

Comparator bench operating point through dac_ctrl
   *Failure:* the comparator bench's operating point converged only
   through the transient fallback at ff_cold, ss_cold and in one of four
   mismatch samples at tt.
   *Cause:* with PHI2D and DB both low at the start, dac_ctrl's stack
   nodes DNM and DPM sit between devices that are off and have no DC
   path. The latch was not the cause, since STRB and RSTB start low and
   set it. .nodeset did not help, and .ic on DNM mended ff_cold only.
   *Fix:* the bench holds PHI2D high for its first 20 ns, before any
   figure window. No corner or sample falls back, and the decision time
   moved by under 0.005 ns.

Clock generator
===============

Gap between the phases too short at the fast corner
   *Failure:* the non-overlap gap fell below 3 ns at ff_cold.
   *Cause:* each start gate waited for the other branch's early tap,
   not for the slow edge of the 1 pF phase line itself.
   *Fix:* each start gate waits for the other branch's delayed phase
   line, with 50 fF on the start node and a weak pull-up. The gap is
   7.14 ns at typical and 4.43 ns at ff_cold with the start gates of the
   entry below (clockgen bench).

Phase 2 ended before the strobe at fast corners
   *Failure:* phase 2 was cut short by the clock edge, leaving less than
   the planned 190 ns.
   *Fix:* the phase-2 start gate's pull-down on CLK is a long, weak device
   (0.3u/3u since the entry below), so phase 2 stays open a little after
   CLK rises.

Start-gate stack node beyond both rails at ff_cold
   *Failure:* the stress bench found 5.07 V across xclk.xmp1a and
   xclk.xmp1b at ff_cold, because the node between each start gate's two
   series pmos swung from -1.5 V to 4.2 V.
   *Cause:* the node floated whenever the upper pmos was off, and the
   channel charge of the long 1u/2u devices drove it past both rails as
   the clock switched.
   *Fix:* a small nmos on the clock pulls the node low, so it is driven
   at all times, and the devices on it have small gates. The stack nodes
   now stay within -0.03 and 3.66 V, and the worst clock generator
   device sees 3.69 V at ff_cold from edge kicks under 0.1 V on driven
   nodes (stress bench). The peak of the whole modulator moved to the
   clock level shifter (4.09 V in the CI run).

Start-gate stack node below ground at a fine step
   *Failure:* the stress deck at ff_cold with a 50 ps maximum step and
   the default chgtol read 0.144 V beyond the supply, against 0.099 V at
   the CI settings, on xclk.xmn1m and xclk.xmp1a.
   *Cause:* N1M dipped 0.14 V below ground about 1.3 ns after every
   rising CLK. The clock inverter is lightly loaded, so CLKB falls in
   64 ps and kicks N1M through the gates of XMN1M, which is turning off,
   and XMP1A, which is turning on, while only the weak XMP1A holds the
   node. The clock generator bench alone gave the same dip at steps down
   to 2 ps, so it is not a step error. Slowing CLKB instead (its nmos
   0.5u/2u) halved the dip but raised CLKB itself 0.14 V above the
   supply through the same gate coupling from CLK.
   *Fix:* 25 fF on N1M and on its phase 2 twin N2M. The clock generator
   bench gives a dip of 0.054 V at ff_cold with the gap unchanged at
   4.41 ns. The stress deck reads 0.0935 V at the CI settings and
   0.0942 V at the 50 ps step (413 CPU-s), now on the comparator's latch
   and the clock generator's early tap.

Operating point of the clock generator
   *Failure:* the operating point did not converge.
   *Cause:* the two start gates close a loop through both branches, a
   latch with two stable states and no hint for the solver.
   *Fix:* a .nodeset inside the cell guesses phase 2 open; the solver
   still finds phase 1 when CLK starts high.

Level shifter
=============

Latch nodes beyond the rails at ff_cold
   *Failure:* the stress bench found 4.09 V across the clock level
   shifter's cross-coupled pmos at ff_cold, because CLKHB dipped below
   ground when CLK fell.
   *Cause:* the latch nodes drove the clock generator's inputs directly,
   and the gate charge of the loads and of the pull-downs kicked the
   high-impedance latch node past the rail on each edge.
   *Fix:* the latch nodes (LB, LT) drive two output inverters (4u/2u,
   0.5 um) and carry a 38 fF cap_cmim each, which takes the kick. The
   latch node now dips 0.08 V below ground at ff_cold, and the delay is
   2.43 ns at ff_cold, 4.04 ns at tt and 7.57 ns at ss_hot (``signoff
   sim`` runs of ls_up, schematic).

Level shifter larger than needed
   *Failure:* the first level shifter used more devices than its delay
   needed and slowed the clock path.
   *Fix:* a six-device cross-coupled shifter with an input inverter at
   VDDL; 3.7 ns at typical and 7.0 ns at the slowest corner.

OTAs and bias
=============

Open-loop DC bench ran away
   *Failure:* the open-loop gain bench of OTA A railed its outputs.
   *Cause:* with a gain near 87 dB, microvolts of offset saturate an
   open loop.
   *Fix:* a slow servo through a large resistor and capacitor holds the
   output at the swept level, and the gain is read from the small-signal
   response inside the servo's band.

Flicker noise above 70 nV/rtHz
   *Failure:* the first OTA A pair gave more than 70 nV/rtHz at 1 kHz.
   *Fix:* the input pair grew to 300u/1.5u (about 450 um^2 a device);
   47 nV/rtHz at typical and 58.7 nV/rtHz at ss_hot.

CMFB node leaking in the loop bench
   *Failure:* the common-mode loop bench drifted over the run.
   *Cause:* the bench's AC break element left the CMFB control node with
   a leakage path.
   *Fix:* the bench holds each CMFB control node at its operating level
   through 1 GOhm, which the loop overrides at every frequency of
   interest.

PMOS bias mirror out of saturation
   *Failure:* the VBP line sat too close to its mirror's edge at ss_cold.
   *Fix:* the VBP mirror device was widened.

Output common modes off target
   *Failure:* the OTA output common modes came out tens of mV away from
   VCM.
   *Fix:* the CMFB reference devices were retuned so that CMC sits near
   0.88 V (OTA A) and 0.92 V (OTA B) with the outputs at VCM.

Bias lines disturbed by switching
   *Failure:* the bias lines moved with each clock phase.
   *Fix:* decoupling capacitors on the bias lines inside the bias cell.

OTA A layout
============

Guard ring too narrow for the thick-oxide marker
   *Failure:* with the kit's minimum-width guard rings, DRC flagged
   TGO.f (ThickGateOx at least 0.86 um wide) at eight places on the
   rings around the hv device rows.
   *Cause:* the minimum-width ring leaves a ThickGateOx strip narrower
   than the rule allows.
   *Fix:* the ring diffusion is drawn 0.4 um wide.

Planted cascode fault lost its hold
   *Failure:* the planted fault that ties the NMOS output cascode gates
   to VBN no longer applied once OTA A moved to the 120 uA tail, and
   with OTA A simulated from its layout a change to the schematic alone
   would not have reached any bench.
   *Cause:* the patch carried the old device sizes as context, and a
   drawn cell is simulated from the extraction of its layout.
   *Fix:* the patch was cut again against the present schematic and
   draws the same slip in the layout script, and the fault rebuilds the
   layout before its run.

Planted fault simulated on the old drawing
   *Failure:* with the cascode fault planted, ota1_gain still gave the
   clean figures (82.58 dB worst at ss_hot), and the extracted cascode
   gates were still on VBNC.
   *Cause:* the faulted script stopped on a Tcl error, because VBNC then
   reached no device and its column had no extent, but Magic exited 0
   and the layout rule found the old GDS in place.
   *Fix:* the layout rule removes the GDS before Magic runs, and a port
   that reaches no device gets a stub column for its label. With the
   fault, ota1_gain falls to 46.47 dB at ss_hot on the extracted layout
   (``signoff run`` of the ota1_gain row on a patched copy).

Calibration logic
=================

Verilator warnings stopped the d_cosim build
   *Failure:* vlnggen stopped on BADVLTPRAGMA and TIMESCALEMOD.
   *Fix:* every source carries the same timescale and no tool pragma.

Comparison in an ngspice control block
   *Failure:* a control-block "let" with ">" was read as output
   redirection.
   *Fix:* comparisons in control blocks use gt and lt.

Density rules in the flow's DRC
   *Failure:* the flow's KLayout deck (sg13g2_minimal) gave 15 items on
   the routed cal_ctrl, every one a global density or fill coverage rule
   (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2).
   *Cause:* a 155 um block with no fill cannot meet density windows that
   the chip's fill is there to meet.
   *Fix:* ``make flow`` runs the deck with its density rules switched off
   (densityRules=false) and counts every other item. The density rules
   are not checked on this block.

Fanout count stopped the timing session
   *Failure:* sta::max_fanout_violation_count, and report_check_types
   without -violators, stopped OpenROAD with signal 11 in a session with
   one library loaded.
   *Fix:* the slew, capacitance and fanout violators are counted from
   report_check_types -violators.

Drawn first integrator in the whole modulator
=============================================

Driven gate lines beyond the supply at ss_cold
   *Failure:* with the operating point mended by the node shunts, the
   stress bench at ss_cold gave 0.225 V beyond the 3.0 V supply against
   the over_supply row's 0.1 V (``signoff sim`` of stress with the drawn
   first integrator extracted). The DAC gating outputs DPB and DNB reached
   3.25 V and the offset array's P1B line 3.23 V when they switched.
   *Cause:* three couplings into a line held high by a pull-up that was
   turning off or weak. (1) dac_ctrl drove DP from PHI2DB and DPB from
   PHI2D, and PHI2DB fell about 0.3 ns before PHI2D rose, so DP rose
   while DPB still floated high. (2) The extracted wiring ran the phase-1
   line P1B of the array beside V (21 fF) and P1 beside P1B (25 fF), and
   in int1_sc DN beside DPB (6.7 fF). (3) The phase bus rises in 0.2 ns
   at ss_cold, and fed straight into the nand gates of dac_ctrl it lifted
   DNB 0.107 V through the gates' own input devices.
   *Fix:* dac_ctrl derives each pair from one nand and its inverter
   (DP = not DPB), through a local two-inverter buffer of PHI2D that
   gives the nand inputs an edge of about 1 ns; the unused PHI2DB input
   went. The array's four phase lines and int1_sc's DAC pairs are parted
   by VSS shield tracks (P1B to V now 3.6 fF, P1 to P1B 7.9 fF, DN to
   DPB 0.3 fF). Stress bench after the fix (``signoff sim`` of stress,
   extracted first integrator): 0.082 V at tt, 0.074 V at ss_hot,
   0.089 V at ss_cold and 0.099 V at ff_cold, where the clock
   generator's own stage sets the figure as before. Steps 0.225, 0.149
   (dac_ctrl inverters), 0.107 (shields) and 0.089 V (phase buffer) at
   ss_cold.

Start-up run stopped during the supply ramp
   *Failure:* in the CI run of 6bfd04b the startup bench at tt stopped at
   0.65 us with a time step too small on vrefp, on the extracted first
   integrator; a short copy of the deck stopped at the same instant in
   14 CPU-s, also with trapezoidal integration and without the node
   shunts.
   *Cause:* the 20 ns maximum step of the shared solver settings. During
   the ramp every device crosses its threshold between the paced windows.
   *Fix:* the start-up deck holds the step to 5 ns (its comment says
   why). The whole 13 us run then took 277 CPU-s at tt, against 270 to
   286 s at the other corners with 20 ns; breakpoints every 2.5 ns
   through the ramp alone also finished, at 302 CPU-s.

Offset sweep stopped on the extracted first integrator
   *Failure:* in the same CI run the ofs_sweep bench stopped at 5.68 us
   at tt and ss_cold.
   *Cause:* the deck ran at reltol 1e-3 against the configuration's
   1e-4.
   *Fix:* back at 1e-4 it finished at every corner: steps 53.31 to
   54.38 mV, disabled array at most 0.060 mV (``signoff sim`` of
   ofs_sweep, 240 to 285 CPU-s a corner).

Output common mode following the bit pattern on the drawn OTA A
   *Failure:* the start-up bench at ss_hot on the extracted first
   integrator gave 12.5 us, the end of its run: the output common mode of
   the first integrator moved 12 mV from cycle to cycle with the bit
   pattern, against 0.3 mV on the schematic, so it never stayed within
   its 10 mV band of the last sample.
   *Cause:* OTA A's layout, and OTA A's alone (start-up runs at tt with
   only ota1 extracted: 8.7 mV; with only int1_sc extracted: 0.3 mV).
   Its CMFB control node's column ran beside OUTN alone (22 fF against
   2.6 fF to OUTP), and the CMFB capacitors' tracks and columns put BOTP,
   which joins CMC in phase 1, beside TOPN, which joins OUTN (19 fF). The
   differential output swing therefore moved the common-mode control.
   *Fix:* OTA A's columns, capacitor tracks and CMFB switch tracks mirror
   about CMC (BOTP TOPP OUTP CMC OUTN TOPN BOTN), with TAIL between INP
   and INN. CMC's coupling to the P side is now 37.7 fF and to the N side
   41.3 fF, counting the capacitor terminals that join it in phase 1.
   The ripple fell to 8.5 mV after the first step (CMC column between
   the outputs) and to 0.9 mV after the second (start-up at tt with only
   ota1 extracted). On the way, one top-plate track put its TopMetal1
   strip 0.25 um beyond its plate's edge, which gave two TopMetal1 width
   errors in the DRC; the tracks were shifted 0.3 um to keep each strip
   inside its plate.

Model characterisation
======================

OTA transfer points landing on a latched solution
   *Failure:* the first OTA DC deck held each output level with its own
   operating point (alterparam and op in a loop). From 0.4 V of
   differential output up, OTA A's operating point came out with the
   output pinned at 3.27 V and 4 to 14 V across the inputs, and with
   reltol 1e-7 and abstol 1e-15 every point went through gmin and source
   stepping (470 CPU-s at tt).
   *Cause:* a servo built from controlled sources has a second DC
   solution with the OTA saturated, and a fresh operating point at each
   level may start nearer to it.
   *Fix:* one DC sweep of the servo's target from zero to each end, so
   that each point starts from its neighbour's solution, at reltol 1e-6
   and vntol 1e-9. Both OTAs then take 4 CPU-s, and OTA A's gain from
   the slope matches the AC gain of the ota1_dc bench within 0.1 dB.

Step response too long for the characterisation budget
   *Failure:* the first step deck ran both integrators through seven
   cycles at a 0.5 ns maximum step and took 128 CPU-s at ss_hot, more
   than twice the budget of the whole characterisation.
   *Cause:* OTA A's extracted netlist holds 168 devices, which dominate
   every time point.
   *Fix:* one cycle from the operating point, in which u = +1 and D low
   step x1 by 0.5 V while the second integrator samples a held x1 of
   0.5 V and steps by 0.5 V in the same phase 2, at a 1 ns maximum step
   (30 CPU-s). The first step from the operating point gave the same
   figures as the third of the longer run (15.6 ns and 113 V/us against
   15.6 ns and 111 V/us at ss_hot).

Parameters silently dropped by the Verilator build of the model
   *Failure:* the model gave the same bits under Icarus and Verilator
   with an ideal parameter set only after a change to the reader: the
   Verilator build kept the noise on although the file turned it off.
   *Cause:* for a line with fewer values than its format, Verilator's
   $sscanf returns a count that the reader took for a blank line.
   *Fix:* each kind of line is read with its own format, and the model
   stops unless it reads one line for each parameter. Both builds now
   give the same bits with noise, settling and the array on
   (test_model.py). The SNDR
   sweep runs the Verilator build, since Icarus took 27 s for 65536
   cycles against 0.2 s, and the transfer comparison runs Icarus, which
   builds at once where Verilator takes 12 CPU-s.

Comparator hysteresis read below zero
   *Failure:* the comparator deck read -0.16 mV of hysteresis at tt,
   ss_hot and ss_cold.
   *Cause:* the strobes met the rising and the falling ramp at levels a
   tenth of a step apart, which the 0.2 mV resolution turned into a
   negative reading.
   *Fix:* the ramp starts at a strobe, so both slopes meet the same
   levels. ff_cold then read 0.0005 mV.

OTA outputs without a limit in the model
   *Failure:* the model's second integrator reached about 128 V at
   0 dBFS, far beyond any OTA output, because the gain tables were
   extrapolated along their end segments. An OTA that held less than
   its table's span stopped the characterisation instead: with the bias
   reference device at a quarter of its width (w = 1.25 um, so that every
   mirror carries four times its current), the sndr bench at ss_hot
   failed with "the servo did not hold the output over +-1.6 V (reached
   -1.5988 to 1.5988 V)" and gave no figure.
   *Cause:* the DC decks swept fixed spans and took a shortfall for a
   failed run, and the model had no output range at all.
   *Fix:* each OTA's servo sweep now runs over the whole 3 V of
   differential swing with the servo's drive levelling off at 50 mV, and
   the table ends where the OTA needs 10 mV at its input. That output is
   the OTA's range, and the model clips its integrator there. Only a
   range under 0.5 V fails. The nominal ranges are 2.41 V (OTA A) and
   2.35 V (OTA B) at ss_hot and 2.68 V and 2.67 V at tt, and the fault
   above now reads 1.74 V and 1.55 V and gives 82.9 dB in a run of the
   sndr bench's steps on its characterised parameters.

ngspice notes inside the printed DC rows
   *Failure:* the wide DC sweep lost one row of 122 at ss_hot.
   *Cause:* a note about gmin stepping, written to standard error during
   the second sweep, landed in the middle of a printed row of the first,
   since both streams share the log.
   *Fix:* the DC deck writes each sweep with wrdata to a file of its own.
