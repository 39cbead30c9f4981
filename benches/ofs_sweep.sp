* ofs_sweep.sp         Offset array codes in one run of the first integrator
* ======================================================================
* D toggles every cycle, so over two cycles the DAC adds no net charge
* and the drift of x1 is the array's correction plus the integrator's
* own offset. Each segment holds one setting for two cycles. Segment 0
* has OFS_EN low and code 15, then the codes follow in the order 0, 15,
* 1, 14, ... 7, 8, which keeps x1 within about 0.2 V of zero. A code
* changes 20 ns after CLK falls, while phase 2 holds the array's plates
* on VCM, as the calibration logic does. The post step reads x1 in the
* middle of each phase 1, and the correction referred to the input is
* minus the drift a cycle over g1 = 0.25.

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/benches/supplies.inc

xlsclk vddl vdd 0 clk clkh clkhb ls_up
xclk   vdd 0 clkh phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strb strbb
+      clockgen
xbias  vdd 0 ibias vbn vbnc vbp vbpc bias

vbrp   brp  0   {vdd/2}
rbrp   brp  inp 1k
vbrn   brn  0   {vdd/2}
rbrn   brn  inn 1k

vd     ds   0   pulse(0 {vdd} {per/2+40n} 1n 1n {per-1n} {2*per})
rd     ds   d   1k
vdb    dbs  0   pulse({vdd} 0 {per/2+40n} 1n 1n {per-1n} {2*per})
rdb    dbs  db  1k
xdac   vdd 0 d db phi2d dp dpb dn dnb dac_ctrl

* ----------------------------------------------------------------------
* Enable and code per segment, through the level shifters
* ----------------------------------------------------------------------

ven    ens  0 pwl(0n 0 1191.875n 0 1192.875n {vddl})
ren    ens  ofs_en 1k
vc3    c3s  0 pwl(0n {vddl} 1191.875n {vddl} 1192.875n 0
+ 1973.125n 0 1974.125n {vddl} 2754.375n {vddl} 2755.375n 0
+ 3535.625n 0 3536.625n {vddl} 4316.875n {vddl} 4317.875n 0
+ 5098.125n 0 5099.125n {vddl} 5879.375n {vddl} 5880.375n 0
+ 6660.625n 0 6661.625n {vddl} 7441.875n {vddl} 7442.875n 0
+ 8223.125n 0 8224.125n {vddl} 9004.375n {vddl} 9005.375n 0
+ 9785.625n 0 9786.625n {vddl} 10566.875n {vddl} 10567.875n 0
+ 11348.125n 0 11349.125n {vddl} 12129.375n {vddl} 12130.375n 0
+ 12910.625n 0 12911.625n {vddl})
rc3    c3s  ofs_c3 1k
vc2    c2s  0 pwl(0n {vddl} 1191.875n {vddl} 1192.875n 0
+ 1973.125n 0 1974.125n {vddl} 2754.375n {vddl} 2755.375n 0
+ 3535.625n 0 3536.625n {vddl} 4316.875n {vddl} 4317.875n 0
+ 5098.125n 0 5099.125n {vddl} 5879.375n {vddl} 5880.375n 0
+ 6660.625n 0 6661.625n {vddl} 8223.125n {vddl} 8224.125n 0
+ 9004.375n 0 9005.375n {vddl} 9785.625n {vddl} 9786.625n 0
+ 10566.875n 0 10567.875n {vddl} 11348.125n {vddl} 11349.125n 0
+ 12129.375n 0 12130.375n {vddl} 12910.625n {vddl} 12911.625n 0)
rc2    c2s  ofs_c2 1k
vc1    c1s  0 pwl(0n {vddl} 1191.875n {vddl} 1192.875n 0
+ 1973.125n 0 1974.125n {vddl} 2754.375n {vddl} 2755.375n 0
+ 3535.625n 0 3536.625n {vddl} 5098.125n {vddl} 5099.125n 0
+ 5879.375n 0 5880.375n {vddl} 6660.625n {vddl} 6661.625n 0
+ 8223.125n 0 8224.125n {vddl} 9004.375n {vddl} 9005.375n 0
+ 9785.625n 0 9786.625n {vddl} 11348.125n {vddl} 11349.125n 0
+ 12129.375n 0 12130.375n {vddl} 12910.625n {vddl} 12911.625n 0)
rc1    c1s  ofs_c1 1k
vc0    c0s  0 pwl(0n {vddl} 1191.875n {vddl} 1192.875n 0
+ 1973.125n 0 1974.125n {vddl} 3535.625n {vddl} 3536.625n 0
+ 5098.125n 0 5099.125n {vddl} 6660.625n {vddl} 6661.625n 0
+ 8223.125n 0 8224.125n {vddl} 9785.625n {vddl} 9786.625n 0
+ 11348.125n 0 11349.125n {vddl} 12910.625n {vddl} 12911.625n 0)
rc0    c0s  ofs_c0 1k

xlsen  vddl vdd 0 ofs_en en enb ls_up
xlsc3  vddl vdd 0 ofs_c3 c3 c3b ls_up
xlsc2  vddl vdd 0 ofs_c2 c2 c2b ls_up
xlsc1  vddl vdd 0 ofs_c1 c1 c1b ls_up
xlsc0  vddl vdd 0 ofs_c0 c0 c0b ls_up

* ----------------------------------------------------------------------
* First integrator, loaded by the second
* ----------------------------------------------------------------------

xint1  vdd 0 inp inn vrefp vrefn vcm x1p x1n vbn vbnc vbp vbpc
+      en enb c3 c3b c2 c2b c1 c1b c0 c0b
+      phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb
+      integrator1
xint2  vdd 0 x1p x1n vrefp vrefn vcm x2p x2n vbn vbnc vbp vbpc
+      phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb
+      integrator2

.ic v(x1p)=1.5 v(x1n)=1.5 v(x2p)=1.5 v(x2n)=1.5
+ v(xint1.sump)=1.5 v(xint1.sumn)=1.5 v(xint2.sump)=1.5 v(xint2.sumn)=1.5
+ v(xint1.xota.cmc)=0.88 v(xint2.xota.cmc)=0.92

* 17 segments of two cycles after 1.75 cycles of lead-in. reltol stays
* at the configuration's 1e-4: at 1e-3 the extracted first integrator
* stopped with a time step too small at tt and ss_cold in CI.
.option chgtol=1e-13

* The operating point at ss_cold fails gmin and source stepping and falls
* back to a transient one. 1 TOhm from every node to ground lets it
* converge, and over the 14 us run it moves a 50 fF unit's charge by
* about 0.03 %, far below the 1 mV of the rows.
.option rshunt=1e12

.tran 1n {36.2*per} 0 20n

.control
save v(clk) v(x1p) v(x1n) v(ofs_en) v(ofs_c3) v(ofs_c2) v(ofs_c1) v(ofs_c0)
run
rusage cputime
set wr_singlescale
set wr_vecnames
wrdata ofs.txt v(clk) v(x1p) v(x1n) v(ofs_en) v(ofs_c3) v(ofs_c2) v(ofs_c1) v(ofs_c0)
.endc
.end
