* stress.sp            Peak terminal voltages of every MOS device
* ======================================================================
* The modulator converts +0.3 V with the array enabled at code 5, so the
* DAC, the array selectors and both phases switch. The post step reads
* every node of the run and reports the peak |VGS|, |VDS| and |VGD| over
* all MOS devices of the modulator.

.param vin=0.3
.param ncycles=6
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/solver.inc

vbrp   brp   0  {vdd/2 + vin/2}
rbrp   brp   inp 1k
vbrn   brn   0  {vdd/2 - vin/2}
rbrn   brn   inn 1k

vrst   rsts  0  pwl(0 0 {per/4} 0 {per/4+1n} {vddl})
rrst   rsts  rst_n 1k
vone   ones  0  {vddl}
rena   ones  ofs_en 1k
rc3    0     c3  1k
rc2    ones  c2  1k
rc1    0     c1  1k
rc0    ones  c0  1k

xdut   vdd 0 vddl inp inn vrefp vcm vrefn ibias clk rst_n ofs_en c3 c2 c1 c0 dout
+      modulator
cdout  dout  0  0.5p

.ic v(xdut.x1p)=1.5 v(xdut.x1n)=1.5 v(xdut.x2p)=1.5 v(xdut.x2n)=1.5
+ v(xdut.xint1.sump)=1.5 v(xdut.xint1.sumn)=1.5 v(xdut.xint2.sump)=1.5 v(xdut.xint2.sumn)=1.5
+ v(xdut.xint1.xota.cmc)=0.88 v(xdut.xint2.xota.cmc)=0.92

.tran 1n {ncycles*per} 0 {step_max}

.control
save all
run
rusage cputime
write stress.raw
.endc
.end
