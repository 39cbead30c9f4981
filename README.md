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

The table below lists the figures of the sign-off rows. Every figure is
from the schematic, with the kit's junction-area defaults and estimated
wire loads, taken with `signoff sim signoff/modulator.toml BENCH --corner
CORNER` or by the CI run of `signoff run` on a clean clone of the final
sources (every row below except the OTA noise and gm figures at tt); no
layout and no model exist yet. The worst corner is the lowest
of tt, ss_hot, ss_cold and ff_cold for a minimum and the highest for a
maximum.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| transfer_typical, sinc2 mean error at -0.5, 0, +0.5 V | at most 0.01 | 0.0005 | (tt only) | transfer |
| transfer_mismatch, error at 0 V, 3 samples | at most 0.01 | 0.0014 | (tt only) | transfer |
| transfer, sinc2 mean error | at most 0.02 | 0.0005 | 0.0005 (tt) | transfer |
| OTA A DC gain over +-0.8 V output | at least 60 dB | 86.7 dB | 83.2 dB (ss_hot) | ota1_dc |
| OTA A phase margin, lower of the two phases | at least 60 deg | 76.9 deg | 75.3 deg (ff_cold) | ota1_loop |
| OTA A common-mode phase margin | at least 45 deg | 82.5 deg | 81.6 deg (ss_hot) | ota1_loop |
| OTA B phase margin | at least 60 deg | 74.3 deg | 73.0 deg (ff_cold) | ota2_loop |
| OTA B common-mode phase margin | at least 45 deg | 71.4 deg | 70.5 deg (ss_hot) | ota2_loop |
| first integrator settling to 0.05 % | at most 160 ns | 97.2 ns | 152.1 ns (ss_hot) | int1_step |
| start-up to settled bias and common modes | at most 12.5 us | 8.59 us | 8.98 us (ss_hot) | startup |
| power from both supplies | at most 3.5 mW | 0.94 mW | (tt only) | power |
| OTA A noise at 1 kHz (own row) | at most 70 nV/rtHz | 47.3 | 58.7 (ss_hot) | ota1_dc |
| OTA A gm (own row) | at least 0.5 mS | 0.81 mS | 0.64 mS (ss_hot) | ota1_dc |
| clock gap (own row) | at least 3 ns | 7.14 ns | 4.43 ns (ff_cold) | clockgen |
| calibration residual, -0.35, 0 and +0.35 V at tt, +0.35 V at every corner | at most 75 mV | 5.7, 24.6 and 7.6 mV | 7.6 mV (tt) | calibration |
| comparator decision for 1 mV (own row) | at most 20 ns | 1.91 ns | 3.21 ns (ss_hot) | comparator |
| level shifter delay (own row) | at most 20 ns | 3.69 ns | 6.98 ns (ss_hot) | ls_up |
| offset array step, smallest and largest (own rows) | 47.7 to 58.3 mV | 52.95 to 52.98 mV | 52.87 mV (ss_hot) | ofs_sweep |
| offset array with OFS_EN low, code 15 (own row) | at most 1 mV | 0.011 mV | 0.011 mV | ofs_sweep |
| peak terminal voltage while converting (printed) | 3.3 V rating | | 4.09 V (ff_cold) | stress |

The offset array works in the first integrator as the modulator holds
it: `make ofs-sweep` (the ofs_sweep bench at tt) gives -397.2 mV at
code 0, -26.5 mV at code 7, +26.5 mV at code 8 and +397.1 mV at code 15,
steps of 52.95 to 52.98 mV, and 0.011 mV with OFS_EN low.

The calibration logic runs in the transistor-level loop through d_cosim.
In the CI run it found code 14 for a +0.35 V bridge offset at every
corner, with residuals of 7.6 mV (tt), 3.8 mV (ss_hot), 5.7 mV (ss_cold)
and 5.7 mV (ff_cold) from an untrimmed 360.3 mV. At tt it found code 1
for -0.35 V (untrimmed -352.9 mV, residual 5.7 mV) and code 8 for 0 V
(residual 24.6 mV, the half step of code 8). Every part not built yet
(the model, the layout of the first integrator, the logic's reset test,
bench and flow, the datasheet and three planted faults) and every figure
not yet met are listed in signoff/pending.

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

The whole-modulator benches dominate the run time. The figures below are
the times of single-threaded ngspice runs in the CI run of `signoff run`
on a clean clone, with eight runs sharing eight cores, so they stand for
CPU time within a few per cent.

| bench | cycles | time of one run | CPU-s a cycle |
|---|---|---|---|
| transfer | 168 | 12.2 to 14.2 min at tt and ss_hot, 16.9 to 18.8 min at ss_cold and ff_cold | 4.3 to 6.7 |
| calibration | 248 | 40.3 to 43.4 min at tt and ss_hot, 58.5 and 60.6 min at ss_cold and ff_cold | 9.7 to 14.6 |
| startup | 51 | 4.0 to 7.2 min (5 ns maximum step) | 4.7 to 8.4 |
| power | 24 | 2.5 min | 6.3 |
| stress | 6 | 1.0 min | 10 |
| ofs_sweep | 36, one run | 1.5 min at tt and ss_hot, 2.1 min at ff_cold (single `signoff sim` runs, extracted int1_sc and ofs_array) | 2.5 to 3.4 |
| int1_step | 8 | 1.6 to 3.0 min (0.5 ns maximum step) | 12 to 22 |
| block benches (ota1_dc, ota1_loop, ota2_loop, clockgen, comparator, ls_up) | | under 1 min each | |

The whole CI run took 92 minutes on 8 cores (597 CPU-minutes). The
calibration runs at the cold corners set its length, since they start
after the transfer runs.

The plan's budget is 3 CPU-s a cycle. At the default reltol the whole
modulator stops with a time step too small (see doc/failures.rst), so
every bench runs at reltol = 1e-4. The whole-modulator decks add a
charge floor (chgtol = 1e-13), which halves the steps a cycle, and
pacing breakpoints after each clock edge. The transfer bench then takes
about 4.4 CPU-s a cycle at tt, and the calibration bench about twice
that, because the offset array and the logic switch every cycle. The
unmet budget is listed in signoff/pending. The sign-off configuration
sets patience = 2, which doubles every time-out.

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
