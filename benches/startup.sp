* startup.sp           Start-up of the modulator on a supply ramp
* ======================================================================
* Both supplies ramp from zero in 1 us with the clock running and the
* bridge at zero. The post step samples the bias lines and the common
* modes of both integrators' outputs and of the first integrator's
* summing nodes at the end of every phase 1, and reports the time after
* which every one of them stays settled.

.include $ROOT/spice/modulator.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

.param per=390.625n
.param ramp=1u

* ideal supplies, as in supplies.inc
vsup   vdd   0      pwl(0 0 {ramp} {vdd})
vsupl  vddl  0      pwl(0 0 {ramp} {vddl})
vrefp  refp  0      pwl(0 0 {ramp} 2.0)
rrefp  refp  vrefp  50
vrefc  refc  0      pwl(0 0 {ramp} 1.5)
rrefc  refc  vcm    50
vrefn  refn  0      pwl(0 0 {ramp} 1.0)
rrefn  refn  vrefn  50
ibias  vdd   ibias  pwl(0 0 {ramp} 10u)
rbias  vdd   ibias  10Meg
vclk   clks  0      pulse(0 {vddl} {per/2} 1n 1n {per/2-1n} {per})
* the clock cannot rise above its own supply
eclk   clkr  0      vol='min(v(clks), v(vddl))'
rclk   clkr  clk    100

vbrp   brp   0  pwl(0 0 {ramp} {vdd/2})
rbrp   brp   inp 1k
vbrn   brn   0  pwl(0 0 {ramp} {vdd/2})
rbrn   brn   inn 1k

* reset held low through the ramp and one cycle more
vrst   rsts  0  pwl(0 0 {ramp+per} 0 {ramp+per+1n} {vddl})
rrst   rsts  rst_n 1k
rc3    0 c3  1k
rc2    0 c2  1k
rc1    0 c1  1k
rc0    0 c0  1k
ren    0 ofs_en 1k

xdut   vdd 0 vddl inp inn vrefp vcm vrefn ibias clk rst_n ofs_en c3 c2 c1 c0 dout
+      modulator
cdout  dout  0  0.5p

.include $ROOT/benches/solver.inc
* At reltol 1e-4 with KLU the run at ff_cold stopped with a time step
* too small at 0.33 us, in the supply ramp (CI run of b1a162b); at reltol
* 1e-3 all twelve runs tried finished (four corners each in a signoff
* sim and in the CI runs of eee8a8b and b002cbe), at 8.98 to 9.38 us.
.option reltol=1e-3

* The run ends at 13 us, after falling edge 33. A line counts as settled
* once it stays within its band through the last two samples, so a
* figure up to the row's 12.5 us limit (edge 32) can still be measured.
* The slowest figure on longer runs was 10.2 us at ss_hot.
*
* The step is held to 5 ns here, not the shared 20 ns: through the supply
* ramp every device crosses its threshold, and with 20 ns the tt run on
* the extracted first integrator stopped at 0.65 us with a time step too
* small. The whole 13 us run took 277 CPU-s at tt with 5 ns, against 270
* to 286 s at the other corners with 20 ns.

.tran 1n 13u 0 5n

.control
save v(clk) v(xdut.vbn) v(xdut.vbp) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.sump) v(xdut.xint1.sumn)
run
rusage cputime
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(xdut.vbn) v(xdut.vbp) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.sump) v(xdut.xint1.sumn)
.endc
.end
