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
junction-area defaults and estimated wire loads. No model exists yet.
The figures below come from single `signoff sim` runs of each bench at each corner on the stated netlist (the CI run of 6bfd04b met transfer, calibration, the OTA A rows, int1_settling and the mismatch rows on the extracted first integrator, but lost the startup run at tt and the ofs_sweep runs at tt and ss_cold to a time step too small, so it did not pass).

| row | limit | tt | worst corner | netlist | bench |
|---|---|---|---|---|---|
| transfer, sinc2 mean of 128 cycles | error at most 0.02 | 0.5000 at 0.5 V, 0.0000 at 0 V | 0.3697 at 0.37 V (ss_hot, ss_cold), 0.2995 at 0.3 V (ff_cold) | schematic | transfer |
| calibration residual at +0.35 V | at most 75 mV | 5.7 mV (code 14) | not run at the other corners outside CI | schematic | calibration |
| ota1_gain, over +-0.8 V output | at least 60 dB | 85.9 dB | 82.6 dB (ss_hot) | layout | ota1_dc |
| ota1_phase_margin | at least 60 deg | 70.5 deg | 68.9 deg (ff_cold) | layout | ota1_loop |
| ota1_cm_phase_margin | at least 45 deg | 84.1 deg | 83.3 deg (ss_hot) | layout | ota1_loop |
| int1_settling | at most 160 ns | 82.6 ns | 137.8 ns (ss_hot) | layout | int1_step |
| startup | at most 12.5 us | 9.38 us | 10.16 us (ss_hot) | schematic | startup |
| power | at most 3.5 mW | 1.21 mW | (tt only) | schematic | power |
| ofs_step_min and ofs_step_max | 47.7 to 58.3 mV | 53.45 to 54.16 mV | 53.31 to 54.37 mV | layout | ofs_sweep |
| over_supply | at most 0.1 V | 0.089 V | 0.225 V (ss_cold), missed | layout | stress |
| comparator_decision | at most 20 ns | 4.66 ns | 8.03 ns (ss_hot) | schematic | comparator |
| ls_up_delay | at most 20 ns | 4.04 ns | 7.57 ns (ss_hot) | schematic | ls_up |

The drawn cells pass their own sign-off (DRC, LVS and one row each) in
the same CI run. Their areas are given below.

| cell | area | own row |
|---|---|---|
| ota1 | 191.3 x 203.8 um (38,985 um^2) | DC gain over +-0.8 V output, 82.6 dB worst (ss_hot) |
| int1_sc | 78,241 um^2 | charge gain Cs/Ci, 0.2517 to 0.2520 |
| ofs_array | 58,982 um^2 | array step against an ideal virtual ground |

The mismatch rows run a few samples at tt in CI. `make mismatch` ran 40
samples of each block bench at tt, and every sample met its row
(doc/mismatch.rst): OTA A offset sigma 0.46 mV, OTA B 1.98 mV,
comparator 6.8 mV, int1 settling 83.5 ns worst. `make crossings` ran each
block's shortest bench at six crossings of the operating ranges, and
every row was met (doc/crossings.rst).

Every part not built yet (the model, the logic's reset test, bench and
flow, the spectrum scripts, the datasheet and two planted faults) and
every figure not yet met are listed in signoff/pending, which CI prints.
Two figures are unmet: the largest terminal voltage beyond the supply at
ss_cold (over_supply, 0.225 V against 0.1 V) and the CPU budget of the
whole-modulator benches (cpu_budget).

## 3 Use

Two commands do all the set-up on a fresh machine of the project's kind:

| command | what it does |
|---|---|
| `make convert` | the whole modulator at typical on a 0.3 V bridge input (`VIN=...` to change), printing the sinc2 mean and its error |
| `make check` | the Python and logic tests, then `signoff run` on every configuration in signoff/ and `signoff lock` |

Other targets are listed below.

| target | what it does |
|---|---|
| `make layout` | draws ota1, int1_sc and ofs_array with Magic into build/layout/ |
| `make layout-png` | writes the pictures in doc/layout/ from the drawn cells |
| `make mismatch` | 40 mismatch samples of each block bench at tt, recorded in doc/mismatch.rst |
| `make crossings` | each block's shortest bench at the crossings of the operating ranges, recorded in doc/crossings.rst |
| `make ofs-sweep` | the offset array code sweep at typical |
| `make logic-test` | the calibration logic's Icarus bench |
| `make cosim` | the Verilator library of the calibration logic for d_cosim |

The project needs these tools on the PATH: `signoff` (the sign-off
command), ngspice 45 with the kit's OSDI models, Verilator, Icarus
Verilog, Magic, Netgen and KLayout with the IHP SG13G2 kit under
$PDK_ROOT, GNU make and Python 3 with numpy and pytest. `.ci/run` installs
the Python packages and calls `make check`.

## 4 Sign-off

`signoff run signoff/modulator.toml` judges every row of the locked
limits and the project's own rows at the corners tt, ss_hot, ss_cold and
ff_cold. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending,
which CI prints with a reason for each row.

## 5 Simulation time

The whole-modulator benches dominate the run time. They take their solver
settings from benches/solver.inc: gear integration, reltol 1e-4, a
20 ns maximum step, a charge floor of 0.1 pC, 1 TOhm from every node to
ground for the operating point at ss_cold, and pacing breakpoints after
each clock edge. Every faster set tried stopped with a time step too
small in at least one full-length transfer run (doc/failures.rst). The
figures below are single-threaded `signoff sim` runs on the schematic,
timed with /usr/bin/time on a shared machine whose load average was near
11 on 8 cores, so they read high.

| bench | cycles | CPU-s of one run | CPU-s a cycle | budget a cycle |
|---|---|---|---|---|
| transfer | 160 | 764 to 850 | 4.8 to 5.3 | 2.5 |
| calibration | 272 | 2521 at tt | 9.3 | 3 |
| startup | 33 | 161 to 173 (661 over the corners) | 4.9 to 5.2 | |
| power | 48 | 302 | 6.3 | |
| stress | 6 | 33 to 47 | | |
| ofs_sweep | 36, one run | 84 to 124 (extracted) | 2.3 to 3.4 | |
| int1_step | 8 | 138 to 162 (extracted) | | |
| comparator | 3 passes | 50 to 53 | | |

The calibration bench takes about 1.8 times the transfer bench's time a
cycle. Its extra time steps come from the presence of any event-driven
instance, even one bridge on a static line, so no change of the bench's
digital coupling reduced them. The missed budgets are listed in
signoff/pending as cpu_budget.

## 6 Files

The table below lists the project's folders.

| folder | contents |
|---|---|
| spice/ | one leaf cell a file, and the parents integrator1, integrator2 and modulator |
| benches/ | ngspice decks of the sign-off benches |
| rtl/ | calibration logic, its d_cosim wrapper and its Icarus bench |
| tools/bridgeadc/ | measurements of the benches (sinc2 mean, settling, start-up, terminal voltages) |
| tests/ | pytest tests, their cases and the planted faults |
| layout/ | Magic Tcl scripts of the drawn cells |
| signoff/ | sign-off configurations, locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, outside CI |
| doc/ | design review, design failures, mismatch and crossing records, layout pictures |
