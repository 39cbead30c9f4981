# dauntless-bridge-adc

dauntless-bridge-adc is a second-order switched-capacitor sigma-delta
modulator for a resistive bridge sensor, drawn at transistor level on IHP
SG13G2 with sg13_hv MOS devices and cap_cmim capacitors. It runs from a
3.0 to 3.6 V supply with a 1.2 V logic supply, samples at 2.56 MHz with an
oversampling ratio of 128, and converts a differential input of up to
+-1 V against a +-1 V reference. A 4-bit offset array on the first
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

The table below lists the figures of the sign-off rows, each from the
schematic with the kit's junction-area defaults and estimated wire loads.
No layout exists yet, so no figure is extracted, and no model exists yet.
Each figure names the `signoff sim` run that produced it.

RESULTS_TABLE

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

CPU_TABLE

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
