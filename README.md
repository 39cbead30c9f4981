# dauntless-bridge-adc

dauntless-bridge-adc is a second-order switched-capacitor sigma-delta
modulator for a resistive bridge sensor, drawn at transistor level on IHP
SG13G2 with sg13_hv MOS devices and cap_cmim capacitors. It runs from a
3.0 to 3.6 V supply with a 1.2 V logic supply, samples at 2.56 MHz with an
oversampling ratio of 128, and converts a differential input against a
+-1 V differential reference. A 4-bit offset array on the first
integrator's DAC branch moves the input-referred offset in 53 mV steps
over +-0.4 V, and a start-up search in SystemVerilog sets its code.

## 1 Block diagram

The diagram below shows the signal path. Both integrators use the same
switching: the input is sampled in phase 1 and transferred in phase 2,
and the DAC branch takes the reference chosen by D in phase 2.

```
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
```

The calibration logic (rtl/cal_ctrl.sv) samples DOUT on the falling edge
of CLK and drives OFS_EN and OFS_CODE back into the modulator.

## 2 Results

The first integrator (ota1, int1_sc and ofs_array) is drawn in Magic and
every bench that holds it simulates its extracted netlist (capacitance
only). Every other block is simulated from its schematic with the kit's
junction-area defaults and estimated wire loads. The real-number model
(model/) takes its parameters from block simulations of the same run at
the same corner.

The figures below come from the CI run of 4a4c082 on a clean clone
(`.ci/run`, 2026-12-25), which ended SIGNOFF PASS for every
configuration and LOCK PASS. The datasheet's figure table (section 7.1 of
doc/datasheet.rst) is generated from the same run and gives every row at
every corner.

| row | limit | tt | worst corner | source | run |
|---|---|---|---|---|---|
| transfer, sinc2 mean of 128 cycles | error at most 0.02 (0.01 at tt) | 0.0010 at +-0.5 V, 0 at 0 V | 0.0014 at -0.5 V (ss_hot) | transistors, extracted integrator | CI of 4a4c082 |
| transfer_mismatch, 3 samples at 0 V | at most 0.01 | 0 to 0.0029 | | transistors, extracted integrator | CI of 4a4c082 |
| model_agreement, model minus transistors | at most 0.005 | 0.0010 at -0.5 V | 0.0014 at -0.5 V (ss_hot) | model and transistors | CI of 4a4c082 |
| sndr, peak in 10 kHz (ss_hot only) | at least 80 dB | | 82.59 dB at ss_hot, -5 dBFS (stretch 86 dB missed) | model | CI of 4a4c082 |
| sfdr_stretch (ss_hot only) | at least 90 dB | | 94.5 dB at ss_hot | model | CI of 4a4c082 |
| calibration residual at +0.35 V | at most 75 mV | 3.79 mV (code 14) | 5.68 mV (ss_hot, ss_cold, code 14) | transistors with the logic | CI of 4a4c082 (tt also at -0.35 V, 1.89 mV, code 1, and 0 V, 28.4 mV, code 7) |
| ota1_gain, over +-0.8 V output | at least 60 dB | 85.9 dB | 82.5 dB (ss_hot) | extracted | CI of 4a4c082 |
| ota1_phase_margin | at least 60 deg | 70.7 deg | 69.1 deg (ff_cold) | extracted | CI of 4a4c082 |
| ota1_cm_phase_margin | at least 45 deg | 84.3 deg | 83.5 deg (ss_hot) | extracted | CI of 4a4c082 |
| int1_settling | at most 160 ns | 83.5 ns | 138.8 ns (ss_hot) | extracted | CI of 4a4c082 |
| startup | at most 12.5 us | 8.98 us | 9.38 us (ss_hot, ss_cold) | transistors, extracted integrator | CI of 4a4c082 |
| power | at most 3.5 mW | 1.22 mW | (tt only) | transistors, extracted integrator | CI of 4a4c082 |
| ofs_step_min and ofs_step_max | 47.7 to 58.3 mV | 53.45 to 54.15 mV | 53.31 to 54.36 mV (ss_cold, ff_cold) | extracted | CI of 4a4c082 |
| over_supply | at most 0.1 V | 0.080 V | 0.094 V (ff_cold) | transistors, extracted integrator | CI of 4a4c082 |
| comparator_decision | at most 20 ns | 4.39 ns | 7.66 ns (ss_hot) | schematic | CI of 4a4c082 |
| ota1_offset sigma, 8 samples | at most 1 mV | 0.60 mV | | extracted | CI of 4a4c082 |
| comparator_offset sigma, 4 samples | at most 10 mV | 4.83 mV | | schematic | CI of 4a4c082 |
| logic_bench failures, 94 cases | 0 | 0 | (one run) | RTL around a bitstream model of the loop | CI of 4a4c082 |
| logic_reset unknown outputs | 0 | 0 | (one run) | RTL, Icarus | CI of 4a4c082 |
| flow violations (routing and DRC without density rules) | 0 | 0 | (one run) | routed cal_ctrl | CI of 4a4c082 |
| flow slack with 5 % derate | at least 0 ns | | setup 131.9 ns slow, 133.8 ns fast; hold 0.375 ns slow, 0.127 ns fast | routed cal_ctrl | CI of 4a4c082 |

The drawn cells pass their own sign-off (DRC, LVS and one row each) in
the CI run of 4a4c082, with SIGNOFF PASS for each. Their
areas are given below.

| cell | area | own row |
|---|---|---|
| ota1 | 49,549 um^2 | DC gain over +-0.8 V output, 82.5 dB worst (ss_hot) |
| int1_sc | 78,732 um^2 | charge gain Cs/Ci, 0.2514 to 0.2517 |
| ofs_array | 59,946 um^2 | array step against an ideal virtual ground, 53.46 to 54.49 mV |

The mismatch rows run a few samples at tt in CI. `make mismatch` ran 40
samples of each block bench at tt on commit 5b791a6, and every sample met
its row (doc/mismatch.rst): OTA A offset sigma 0.47 mV, OTA B 1.98 mV,
comparator 6.8 mV, int1 settling 84.8 ns worst. The offset array's
samples ran on its charge bench (ofs_charge, the array on an ideal
integrator), whose steps at tt are within 0.15 mV of ofs_sweep's, for a
tenth of the CPU. `make crossings` ran each block's shortest bench at
eight crossings of the operating ranges, among them VDD at 3.6 V with
VDDL at 1.08 V and -40 C for the level shifter, on the same circuits
(commit 78206ef, which changed only the mismatch record), and every row
was met (doc/crossings.rst). Timed with `time`, the two records took 310
CPU-minutes when run one after the other, and the crossings record alone
89, so the mismatch record took about 220.

The records of the model (`make sndr-sweep`, `make cal-sweep` and
`make mismatch-model`) are in doc/sndr_sweep.rst, doc/cal_sweep.rst and
doc/mismatch_model.rst, each naming its run. At its peak the model gives
83.85 dB at tt (-3.0 dBFS) and 83.13 dB at ss_hot (-2.5 dBFS) in the
sweep, and 82.84 to 83.69 dB over 40 mismatch seeds at tt. These model
records ran before OTA A was redrawn and were not run again, so their
OTA A parameters are those of the earlier drawing. The sndr row of the
CI run of 4a4c082, on the redrawn OTA A, gives 82.59 dB at ss_hot.

Every part of the specification is built, and every row is met in the
CI run of 4a4c082 but three stretch rows: the 86 dB peak SNDR (82.59 dB)
and the 3.3 V peak |VGS| and |VDS| (3.69 V at ff_cold, the overstress
that section 6 of the datasheet states).
One figure is unmet and listed in signoff/pending, which CI prints: the
CPU budget of the whole-modulator benches (cpu_budget).

## 3 Use

Two commands do all the set-up on a fresh machine of the project's kind:

| command | what it does |
|---|---|
| `make convert` | the whole modulator at typical on a 0.3 V bridge input (`VIN=...` to change), printing the sinc2 mean, its error and the model's difference from it |
| `make check` | the Python and logic tests, then `signoff run` on every configuration in signoff/ and `signoff lock` |

Other targets are listed below.

| target | what it does |
|---|---|
| `make layout` | draws ota1, int1_sc and ofs_array with Magic into build/layout/ |
| `make layout-png` | writes the pictures in doc/layout/ from the drawn cells |
| `make mismatch` | 40 mismatch samples of each block bench at tt, recorded in doc/mismatch.rst |
| `make crossings` | each block's shortest bench at the crossings of the operating ranges, recorded in doc/crossings.rst |
| `make ofs-sweep` | the offset array code sweep at typical |
| `make sndr-sweep` | SNDR against input amplitude at tt and ss_hot on the model, recorded in doc/sndr_sweep.rst |
| `make cal-sweep` | calibration residual against bridge offset over +-0.4 V at every corner on the model, recorded in doc/cal_sweep.rst |
| `make mismatch-model` | 40 mismatch seeds of the model at tt, recorded in doc/mismatch_model.rst |
| `make datasheet` | the datasheet's curves in doc/datasheet/ from the records and two block runs at tt |
| `make figures VALUES=... RUN=...` | the datasheet's figure table from a sign-off run's spec/values.csv |
| `make logic-test` | the calibration logic's Icarus bench of earlier work |
| `make logic-bench`, `make logic-reset` | the self-checking bench of the calibration logic around a bitstream model of the loop, and its reset test |
| `make flow` | cal_ctrl through the OpenROAD flow on SG13G2 into build/flow/, with its violations and slacks |
| `make cosim` | the Verilator library of the calibration logic for d_cosim |

The project needs these tools on the PATH: `signoff` (the sign-off
command), ngspice 45 with the kit's OSDI models, Verilator, Icarus
Verilog, Magic, Netgen and KLayout with the IHP SG13G2 kit under
$PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME, GNU make and Python 3
with numpy, scipy and pytest (matplotlib for `make datasheet` only).
`.ci/run` installs the Python packages and calls `make check`.

## 4 Sign-off

`signoff run signoff/modulator.toml` judges every row of the locked
limits and the project's own rows at the corners tt, ss_hot, ss_cold and
ff_cold. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending,
which CI prints with a reason for each row.

## 5 Simulation time

The whole-modulator benches dominate the run time. They take their solver
settings from benches/solver.inc: gear integration, the KLU solver,
reltol 1e-4, a 20 ns maximum step (5 ns in the start-up deck), a charge
floor of 0.1 pC, 1 TOhm from every node to ground for the operating point
at ss_cold, and pacing breakpoints after each clock edge. The calibration
deck, whose runs are the longest, and the start-up deck, which stopped in
the supply ramp at ff_cold at 1e-4, take reltol 1e-3 after the include.
Every set tried without the pacing breakpoints stopped with a time step
too small, and reltol 1e-3 stopped once in 26 transfer runs
(doc/failures.rst). The figures below are single-threaded runs on the
extracted first integrator of 2026-12-23 (commit 7c01edf, with reltol
reltol as the column says), timed with /usr/bin/time on a shared
8-core machine that carried 2 to 10 simulations at once.

| bench | cycles | CPU-s of one run | CPU-s a cycle | budget a cycle |
|---|---|---|---|---|
| transfer, ff_cold, vin 0.3 V, reltol 1e-4 | 160 | 1468 | 9.2 | 2.5 |
| transfer, nine runs at four corners, reltol 1e-3 (not taken) | 160 | 667 to 738 | 4.2 to 4.6 | 2.5 |
| calibration, tt and ff_cold at +0.35 V, reltol 1e-3 | 272 | 1989, 2034 | 7.3, 7.5 | 3 |
| startup, tt, reltol 1e-3 | 33 | 134 | 4.1 | |
| startup, tt, reltol 1e-4 | 33 | 289 | 8.8 | |
| power, tt, reltol 1e-3 (not taken) | 48 | 197 | 4.1 | |
| power, tt, reltol 1e-4 (single run of edb5fa3) | 48 | 477 | 9.9 | |
| ofs_sweep, tt (reltol 1e-4, its own settings) | 36, one run | 309 | 8.6 | |

The CI run of 7c01edf, every deck at 1e-4, did not finish within 120
minutes. The CI run of eee8a8b on a clean clone, with every
whole-modulator deck at reltol 1e-3, took 57 minutes and 441 CPU-minutes
on 8 cores and failed on one stopped transfer run. The CI run of b1a162b
(only calibration at 1e-3) took 73 minutes and 568 CPU-minutes and
failed on the start-up run at ff_cold, stopped at 0.33 us. The CI run of
b002cbe (calibration and start-up at 1e-3) on a clean clone took 73
minutes and 574 CPU-minutes and ended SIGNOFF OPEN, with only the
pending rows open, each cell configuration SIGNOFF PASS and LOCK PASS.

The CI run of 2b0d195, which adds the model, the logic and the flow,
took 96 minutes and 742 CPU-minutes on 8 cores and ended SIGNOFF PASS on
every configuration, against 240 CPU-minutes (30 minutes on 8 cores). The 15
transfer runs (each with its model comparison) took about 414 of those
CPU-minutes and the six calibration runs about 228, from the times of
their run folders. On a 2-core machine the same run would take about six
hours. The missed budgets are listed in signoff/pending as cpu_budget.

The CI run of 4a4c082, with OTA A redrawn and the 8-cycle lead-ins, took
80.8 minutes and 617 CPU-minutes on 8 cores (`/usr/bin/time bash
.ci/run` on a clean clone, nothing else running) and ended SIGNOFF PASS
on every configuration. From the times of its run folders, the 15
transfer runs took about 316 CPU-minutes and the six calibration runs
about 205. An earlier CI run of the same circuits and benches, on a
commit that never landed, took 89.4 minutes and 680 CPU-minutes on 8
cores, so the time of a whole run varied by about 10 % between runs. The
whole run is still 2.6 times the 240 CPU-minute budget, and on a 2-core
machine it would take about 5.1 hours.

The transfer and calibration decks start from an operating point with
the supplies up, and their lead-ins were 32 cycles, sized from the
start-up row. The lead-in record (doc/lead_in.rst, 160-cycle transfer
runs at four corners and +-0.5 V on 2ed69a3, 1510 to 1550 CPU-s a run
with its post, eight runs at once)
finds no window from the first cycle on that moves by more than the
settled windows move with their position alone, so both decks now keep
8 cycles: 136 cycles a transfer run and 248 a calibration run. The
windows are set once, in tools/bridgeadc/windows.py, which the posts,
the model and the records import, and a test holds the decks to them.

The model, logic and flow benches are short. Their single runs of
2026-12-24, timed with /usr/bin/time, are listed below.

| bench or step | CPU-s | run |
|---|---|---|
| sndr at ss_hot (characterisation about 45, model build 12, sweep) | 61 | `signoff sim ... sndr --corner ss_hot`, commit 58929ea |
| model part of the transfer post (characterisation and a 160-cycle model run) | 38 | the post run by hand on a tt transfer run folder, 58929ea |
| flow (ORFS 125, DRC 5, timing 0.6 a corner) | 133 | `signoff sim ... flow`, commit a4d6e8c |
| logic_bench, logic_reset | 2.0, 1.4 | `signoff sim`, commit a4d6e8c |
| `make sndr-sweep` | 182 | commit 2b0d195, on a machine carrying a CI run |
| `make cal-sweep` | 234 to 266 | commits 420ae8c and 2f174be |
| `make mismatch-model` | about 1370, 951 of it in 16 comparator samples | commit 8d3042d |

## 6 Files

The table below lists the project's folders.

| folder | contents |
|---|---|
| spice/ | one leaf cell a file, and the parents integrator1, integrator2 and modulator |
| benches/ | ngspice decks of the sign-off benches |
| rtl/ | calibration logic, its d_cosim wrapper and its Icarus benches |
| tools/bridgeadc/ | measurements of the benches (sinc2 mean, settling, start-up, terminal voltages), the spectrum, the model's characterisation and runner, the records |
| model/ | real-number SystemVerilog model of the modulator and its bench |
| flow/ | OpenROAD flow settings, constraints and timing script of cal_ctrl |
| tests/ | pytest tests, their cases and the planted faults |
| layout/ | Magic Tcl scripts of the drawn cells |
| signoff/ | sign-off configurations, locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, outside CI |
| doc/ | datasheet and its curves, design review, design failures, mismatch, crossing and model records, layout pictures |
