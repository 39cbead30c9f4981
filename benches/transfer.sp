* transfer.sp          DC transfer of the whole modulator
* ======================================================================
* The bridge drives a DC input vin with the offset array disabled. DOUT
* is sampled at every falling clock edge; the post step takes the sinc2
* mean of cycles 9 to 136.
*
* The run starts from an operating point with the supplies up, not from a
* supply ramp, so the start-up row does not set the lead-in. On 160-cycle
* runs at four corners and +-0.5 V no window moved from the first cycle on
* by more than the settled windows move with their position alone
* (doc/lead_in.rst), and 8 cycles are kept as a margin. The 128-cycle count
* is the row's own. An ideal loop of the same coefficients gives a sinc2
* estimate error under 2 mV at 128 cycles.

.param vin=0
* lead-in and count of tools/bridgeadc/windows.py
.param ncycles=136

.include $ROOT/spice/modulator.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/solver.inc

* ----------------------------------------------------------------------
* Bridge, 1 kOhm a side, common mode vdd/2
* ----------------------------------------------------------------------

vbrp   brp   0  {vdd/2 + vin/2}
rbrp   brp   inp 1k
vbrn   brn   0  {vdd/2 - vin/2}
rbrn   brn   inn 1k

* ----------------------------------------------------------------------
* Logic inputs at VDDL
* ----------------------------------------------------------------------

vrst   rsts  0  pwl(0 0 {per/4} 0 {per/4+1n} {vddl})
rrst   rsts  rst_n 1k
ven    ens   0  0
ren    ens   ofs_en 1k
vcode  codes 0  0
rc3    codes c3 1k
rc2    codes c2 1k
rc1    codes c1 1k
rc0    codes c0 1k

xdut   vdd 0 vddl inp inn vrefp vcm vrefn ibias clk rst_n ofs_en c3 c2 c1 c0 dout
+      modulator
cdout  dout  0  0.5p

.ic v(xdut.x1p)=1.5 v(xdut.x1n)=1.5 v(xdut.x2p)=1.5 v(xdut.x2n)=1.5
+ v(xdut.xint1.sump)=1.5 v(xdut.xint1.sumn)=1.5 v(xdut.xint2.sump)=1.5 v(xdut.xint2.sumn)=1.5
+ v(xdut.xint1.xota.cmc)=0.88 v(xdut.xint2.xota.cmc)=0.92

.tran 1n {ncycles*per + per/2} 0 {step_max}

.control
save v(clk) v(dout)
run
rusage cputime
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(clk) v(dout)
.endc
.end
