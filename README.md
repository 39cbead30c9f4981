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
CORNER` or by the CI run of `signoff run` on a clean clone (the transfer
and int1_step rows); no layout and no model exist yet. The worst corner is the lowest
of tt, ss_hot, ss_cold and ff_cold for a minimum and the highest for a
maximum.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| transfer_typical, sinc2 mean error at -0.5, 0, +0.5 V | at most 0.01 | 0.0005 | (tt only) | transfer |
| transfer_mismatch, error at 0 V, 3 samples | at most 0.01 | 0.0014 | (tt only) | transfer |
| transfer, sinc2 mean error | at most 0.02 | 0.0005 | 0.0005 (ss_hot and ff_cold) | transfer |
| OTA A DC gain over +-0.8 V output | at least 60 dB | 86.7 dB | 83.2 dB (ss_hot) | ota1_dc |
| OTA A phase margin, lower of the two phases | at least 60 deg | 76.9 deg | 75.3 deg (ff_cold) | ota1_loop |
| OTA A common-mode phase margin | at least 45 deg | 82.5 deg | 81.6 deg (ss_hot) | ota1_loop |
| OTA B phase margin | at least 60 deg | 74.3 deg | 73.0 deg (ff_cold) | ota2_loop |
| OTA B common-mode phase margin | at least 45 deg | 71.4 deg | 70.5 deg (ss_hot) | ota2_loop |
| first integrator settling to 0.05 % | at most 160 ns | 97.2 ns | 153 ns (ss_hot) | int1_step |
| start-up to settled bias and common modes | at most 12.5 us | 8.59 us | 8.98 us (ss_hot) | startup |
| power from both supplies | at most 3.5 mW | 0.94 mW | (tt only) | power |
| OTA A noise at 1 kHz (own row) | at most 70 nV/rtHz | 47.3 | 58.7 (ss_hot) | ota1_dc |
| OTA A gm (own row) | at least 0.5 mS | 0.81 mS | 0.64 mS (ss_hot) | ota1_dc |
| clock gap (own row) | at least 3 ns | 6.59 ns | 4.27 ns (ff_cold) | clockgen |
| comparator decision for 1 mV (own row) | at most 20 ns | 1.91 ns | 3.21 ns (ss_hot) | comparator |
| level shifter delay (own row) | at most 20 ns | 3.69 ns | 6.98 ns (ss_hot) | ls_up |
| offset array step, smallest and largest (own rows) | 47.7 to 58.3 mV | 52.95 to 52.98 mV | 52.87 mV (ss_hot) | ofs_sweep |
| offset array with OFS_EN low, code 15 (own row) | at most 1 mV | 0.011 mV | 0.011 mV | ofs_sweep |
| peak terminal voltage while converting (printed) | 3.3 V rating | | 5.07 V (ff_cold) | stress |

The offset array works in the first integrator as the modulator holds
it: `make ofs-sweep` (the ofs_sweep bench at tt) gives -397.2 mV at
code 0, -26.5 mV at code 7, +26.5 mV at code 8 and +397.1 mV at code 15,
steps of 52.95 to 52.98 mV, and 0.011 mV with OFS_EN low.

The calibration logic runs in the transistor-level loop through d_cosim.
In the CI run it found code 14 for a +0.35 V bridge offset, with a
residual of 7.6 mV at tt and 5.7 mV at ss_hot (untrimmed 360.3 mV). At
tt it found code 1 for a -0.35 V bridge offset (untrimmed
-352.9 mV, 4.6 mV over the 58 read-out cycles reached) and code 8 for
0 V, as the Icarus bench predicts. These two runs stopped with a time step
too small before the read-out window ended, after 242 and 208 of 248
cycles, and the +0.35 V run at ff_cold stopped at 8.4 us, so both
calibration rows stand in signoff/pending. Those not met, and every
part not built yet (the model, the layout of the first integrator, the
logic's reset test, bench and flow, the datasheet and three planted
faults), are listed in signoff/pending.

## 3 Use

Two commands do all the set-up on a fresh machine of the project's kind:

| command | what it does |
|---|---|
| `make convert` | the whole modulator at typical on a 0.3 V bridge input (`VIN=...` to change), printing the sinc2 mean and its error |
| `make check` | the Python and logic tests, then `signoff run` on every configuration in signoff/ and `signoff lock` |

Other targets: `make ofs-sweep` runs the offset array code sweep at
typical, `make logic-test` runs the calibration logic's Icarus bench and
`make cosim` builds the Verilator library for d_cosim.

The project needs these tools on the PATH: `signoff` (the sign-off
command), ngspice 45 with the kit's OSDI models, Verilator, Icarus
Verilog, GNU make and Python 3 with numpy and pytest. `.ci/run` installs
the Python packages and calls `make check`.

## 4 Sign-off

`signoff run signoff/modulator.toml` judges every row of the locked
limits and the project's own rows at the corners tt, ss_hot, ss_cold and
ff_cold. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending,
which CI prints with a reason for each row.

## 5 Simulation time

The whole-modulator benches dominate the run time. The figures below are
CPU seconds of single ngspice runs at typical, read from `time` while
other runs shared the machine, so they are upper bounds.

| bench | cycles | CPU time of one run |
|---|---|---|
| transfer | 168 | about 24 min (8.7 CPU-s a cycle) |
| calibration | 248 | over 60 min; 12 cycles took 175 s with the logic in d_cosim and 120 s with the outputs held by sources |
| startup | 51 | about 7 min with a 20 ns step; it now runs with 5 ns |
| power | 24 | 3.4 min |
| int1_step | 8 | 1.6 min |
| ofs_sweep | 17 runs of 4 | about 7 min |
| block benches (ota1_dc, ota1_loop, ota2_loop, clockgen, comparator, ls_up) | | 2 to 40 s each |

The plan's budget is 3 CPU-s a cycle. The whole modulator takes about
8.7 CPU-s a cycle at tt because every run needs reltol = 1e-4 and a
20 ns maximum step to finish (see doc/failures.rst). Switching the
offset array by bit and saving only the measured nodes are already in
place. Because one calibration run outlasts the 60-minute time-out of
the long benches, the sign-off configuration sets patience = 2, which
doubles every time-out.

## 6 Files

The table below lists the project's folders.

| folder | contents |
|---|---|
| spice/ | one leaf cell a file, and the parents integrator1, integrator2 and modulator |
| benches/ | ngspice decks of the sign-off benches |
| rtl/ | calibration logic, its d_cosim wrapper and its Icarus bench |
| tools/bridgeadc/ | measurements of the benches (sinc2 mean, settling, start-up, terminal voltages) |
| tests/ | pytest tests, their cases and the planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design failures |
