* ======================================================================
* model_step.sp        Both integrators on a 0.5 V step, for the model
* ======================================================================
* The real clock path, switches, capacitors, offset array and DAC gating
* drive both integrators through one cycle. With u = +1 and D low, the
* first phase 2 steps x1 by 0.5 V. The second integrator samples a held
* x1 of 0.5 V instead of the first integrator's output, so its phase 2
* steps x2 by 0.5 V at the same time, into the comparator's input load.
* The model's characterisation takes slew rate and time constant from
* each step, and the phase lengths from the clock generator.

.include @ROOT@/benches/supplies.inc

xlsclk vddl vdd 0 clk clkh clkhb ls_up
xclk   vdd 0 clkh phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strb strbb
+      clockgen
xbias  vdd 0 ibias vbn vbnc vbp vbpc bias

* ----------------------------------------------------------------------
* Full-scale input, D low
* ----------------------------------------------------------------------

vbrp   brp  0   {vdd/2 + 0.5}
rbrp   brp  inp 1k
vbrn   brn  0   {vdd/2 - 0.5}
rbrn   brn  inn 1k

vd     ds   0   0
rd     ds   d   1k
vdb    dbs  0   {vdd}
rdb    dbs  db  1k
xdac   vdd 0 d db phi2d dp dpb dn dnb dac_ctrl

ven    ens  0   0
ren    ens  en  1k
venb   enbs 0   {vdd}
renb   enbs enb 1k
rc0    c0   0   1k
rc0b   c0b  vdd 1k

* ----------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------

xint1  vdd 0 inp inn vrefp vrefn vcm x1p x1n vbn vbnc vbp vbpc
+      en enb c0 c0b c0 c0b c0 c0b c0 c0b
+      phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb
+      integrator1

* x1 held at 0.5 V for the second integrator, through OTA A's closed-loop
* output resistance
vh1p   h1p  0   1.75
rh1p   h1p  h1pr 100
vh1n   h1n  0   1.25
rh1n   h1n  h1nr 100
xint2  vdd 0 h1pr h1nr vrefp vrefn vcm x2p x2n vbn vbnc vbp vbpc
+      phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb
+      integrator2

* comparator input and wire
xwx2p  x2p  0  cparasitic c=40f
xwx2n  x2n  0  cparasitic c=40f

.ic v(x1p)=1.5 v(x1n)=1.5 v(x2p)=1.5 v(x2n)=1.5
+ v(xint1.sump)=1.5 v(xint1.sumn)=1.5 v(xint2.sump)=1.5 v(xint2.sumn)=1.5
+ v(xint1.xota.cmc)=0.88 v(xint2.xota.cmc)=0.92

* The operating point at ss_cold needs a DC path on the nodes between
* open switches, as in the int1_step bench.
.option rshunt=1e12

.tran 0.1n {1.5*per + 40n} 0 1n

.control
set noaskquit
set num_threads=1
save v(phi1) v(phi2) v(x1p) v(x1n) v(x2p) v(x2n)
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(phi1) v(phi2) v(x1p) v(x1n) v(x2p) v(x2n)
.endc
.end
