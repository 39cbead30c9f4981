* int1_step.sp         First integrator settling on a full-reference step
* ======================================================================
* D toggles every cycle at zero input, so each phase 2 steps the first
* integrator by a full reference charge (0.25 V differential), up and
* down in turn. The second integrator is its load. The post step finds
* the time from the rise of phi2 until x1 stays within 0.05 % of the step.

.param ncycles=8
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/benches/supplies.inc

* ----------------------------------------------------------------------
* Clock path and bias as in the modulator
* ----------------------------------------------------------------------

xlsclk vddl vdd 0 clk clkh clkhb ls_up
xclk   vdd 0 clkh phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strb strbb
+      clockgen
xbias  vdd 0 ibias vbn vbnc vbp vbpc bias

* ----------------------------------------------------------------------
* Bridge at zero input, D toggling 40 ns into each phase 1, after phi2d
* has fallen, as the comparator does after its strobe
* ----------------------------------------------------------------------

vbrp   brp  0   {vdd/2}
rbrp   brp  inp 1k
vbrn   brn  0   {vdd/2}
rbrn   brn  inn 1k

vd     ds   0   pulse(0 {vdd} {per/2+40n} 1n 1n {per-1n} {2*per})
rd     ds   d   1k
vdb    dbs  0   pulse({vdd} 0 {per/2+40n} 1n 1n {per-1n} {2*per})
rdb    dbs  db  1k
xdac   vdd 0 d db phi2d dp dpb dn dnb dac_ctrl

* array disabled, code 0
ven    ens  0   0
ren    ens  en  1k
venb   enbs 0   {vdd}
renb   enbs enb 1k
rc0    c0   0   1k
rc0b   c0b  vdd 1k

xint1  vdd 0 inp inn vrefp vrefn vcm x1p x1n vbn vbnc vbp vbpc
+      en enb c0 c0b c0 c0b c0 c0b c0 c0b
+      phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb
+      integrator1
xint2  vdd 0 x1p x1n vrefp vrefn vcm x2p x2n vbn vbnc vbp vbpc
+      phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb
+      integrator2

.ic v(x1p)=1.5 v(x1n)=1.5 v(x2p)=1.5 v(x2n)=1.5
+ v(xint1.sump)=1.5 v(xint1.sumn)=1.5 v(xint2.sump)=1.5 v(xint2.sumn)=1.5
+ v(xint1.xota.cmc)=0.88 v(xint2.xota.cmc)=0.92

* The 0.05 % settling band is 0.125 mV of the 0.25 V step, below what reltol
* 1e-4 resolves.
.option reltol=1e-5

* The operating point at ss_cold fails gmin and source stepping, on the
* schematic OTA A and the extracted one alike, and the transient fallback
* leaves the start undefined. 1 TOhm from every node to ground lets it
* converge, and over the 3.1 us run it drains even a 100 fF node by only
* 31 ppm, well inside the 0.05 % band.
.option rshunt=1e12

.tran 0.1n {ncycles*per} 0 0.5n

.control
save v(phi2) v(x1p) v(x1n)
run
rusage cputime
set wr_singlescale
set wr_vecnames
wrdata step.txt v(phi2) v(x1p) v(x1n)
.endc
.end
