* ofs_sweep.sp         Offset array code sweep in the first integrator
* ======================================================================
* D toggles every cycle, so the DAC adds no net charge over two cycles
* and the drift of x1 over two cycles is the array's correction plus
* the integrator's own offset. The correction referred to the input is
* minus the drift per cycle over g1 = 0.25. Codes 0 to 15 run with
* OFS_EN high, then one run with OFS_EN low and code 15.

.param code=0
.param en=1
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
xdac   vdd 0 d db phi2d phi2db dp dpb dn dnb dac_ctrl

* ----------------------------------------------------------------------
* Enable and code through the level shifters, as in the modulator
* ----------------------------------------------------------------------

ven    ens  0   {vddl*en}
ren    ens  ofs_en 1k
vc3    c3s  0   {vddl*floor(code/8)}
rc3    c3s  ofs_c3 1k
vc2    c2s  0   {vddl*(floor(code/4)-2*floor(code/8))}
rc2    c2s  ofs_c2 1k
vc1    c1s  0   {vddl*(floor(code/2)-2*floor(code/4))}
rc1    c1s  ofs_c1 1k
vc0    c0s  0   {vddl*(code-2*floor(code/2))}
rc0    c0s  ofs_c0 1k
xlsen  vddl vdd 0 ofs_en en enb ls_up
xlsc3  vddl vdd 0 ofs_c3 c3 c3b ls_up
xlsc2  vddl vdd 0 ofs_c2 c2 c2b ls_up
xlsc1  vddl vdd 0 ofs_c1 c1 c1b ls_up
xlsc0  vddl vdd 0 ofs_c0 c0 c0b ls_up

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

.tran 1n 1.5u 0 10n

.control
save v(x1p) v(x1n)
let corr = vector(17)
let k = 0
while k lt 17
  if k lt 16
    alterparam code = $&k
    alterparam en = 1
  else
    alterparam code = 15
    alterparam en = 0
  end
  reset
  run
  let x1 = v(x1p) - v(x1n)
  meas tran xa find x1 at=683.59375n
  meas tran xb find x1 at=1464.84375n
  let corr[k] = -1000 * (xb - xa) / 2 / 0.25
  destroy all
  let k = k + 1
end
rusage cputime

* correction per code, steps between codes and the disabled array
let code0 = corr[0]
let code7 = corr[7]
let code8 = corr[8]
let code15 = corr[15]
let steps = corr[1,15] - corr[0,14]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let span = corr[15] - corr[0]
let disabled = abs(corr[16])
echo "corr_code0_mv = $&code0"
echo "corr_code7_mv = $&code7"
echo "corr_code8_mv = $&code8"
echo "corr_code15_mv = $&code15"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "span_mv = $&span"
echo "disabled_mv = $&disabled"
.endc
.end
