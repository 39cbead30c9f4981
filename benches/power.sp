* power.sp             Supply power of the converting modulator
* ======================================================================
* The modulator converts a zero input with the array enabled at code 8.
* Power is the mean over cycles 33 to 48 of the current from VDD (the
* bias current is drawn from VDD too) and from VDDL. The 32-cycle
* lead-in ends at 12.5 us, the start-up row's limit.

.include $ROOT/spice/modulator.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/solver.inc

vbrp   brp   0  {vdd/2}
rbrp   brp   inp 1k
vbrn   brn   0  {vdd/2}
rbrn   brn   inn 1k

vrst   rsts  0  pwl(0 0 {per/4} 0 {per/4+1n} {vddl})
rrst   rsts  rst_n 1k
ven    ens   0  {vddl}
ren    ens   ofs_en 1k
vone   ones  0  {vddl}
vzero  zeros 0  0
rc3    ones  c3 1k
rc2    zeros c2 1k
rc1    zeros c1 1k
rc0    zeros c0 1k

xdut   vdd 0 vddl inp inn vrefp vcm vrefn ibias clk rst_n ofs_en c3 c2 c1 c0 dout
+      modulator
cdout  dout  0  0.5p

.ic v(xdut.x1p)=1.5 v(xdut.x1n)=1.5 v(xdut.x2p)=1.5 v(xdut.x2n)=1.5
+ v(xdut.xint1.sump)=1.5 v(xdut.xint1.sumn)=1.5 v(xdut.xint2.sump)=1.5 v(xdut.xint2.sumn)=1.5
+ v(xdut.xint1.xota.cmc)=0.88 v(xdut.xint2.xota.cmc)=0.92

.tran 1n 18.8u 0 {step_max}

.control
save i(vsup) i(vsupl) v(clk) v(dout) v(vdd) v(vddl)
run
rusage cputime
meas tran ivdd  avg i(vsup)  from=12.5u to=18.75u
meas tran ivddl avg i(vsupl) from=12.5u to=18.75u
let vdd_v = v(vdd)[0]
let vddl_v = v(vddl)[0]
let total = -1000 * (vdd_v * ivdd + vddl_v * ivddl)
let vdd_mw = -1000 * vdd_v * ivdd
let vddl_mw = -1000 * vddl_v * ivddl
echo "total_mw = $&total"
echo "vdd_mw = $&vdd_mw"
echo "vddl_mw = $&vddl_mw"
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(clk) v(dout)
.endc
.end
