* ofs_charge.sp        Offset array charge per code on an ideal virtual ground
* ======================================================================
* The top plates sit on VCM through 0 V sources, so the charge that each
* source carries in phase 2 is what the array gives the summing node.
* Referred to the input through Cs = 2 pF, the differential charge of
* code c is the correction, and adjacent codes give the steps. The last
* run has OFS_EN low and code 15.

.param per=390.625n
.param code=0
.param en=1

* ----------------------------------------------------------------------
* Supplies, reference and virtual ground
* ----------------------------------------------------------------------

vsup   vdd   0      {vdd}
vcm    vcm   0      1.5
vrefp  vrefp 0      2.0
vrefn  vrefn 0      1.0
vtopp  topp  vcm    0
vtopn  topn  vcm    0

* ----------------------------------------------------------------------
* Delayed phases with 2 ns edges, enable and code at the supply
* ----------------------------------------------------------------------

vp1d   phi1d  0  pulse(0 {vdd} 0 2n 2n 185n {per})
vp1db  phi1db 0  pulse({vdd} 0 0 2n 2n 185n {per})
vp2d   phi2d  0  pulse(0 {vdd} {per/2} 2n 2n 185n {per})
vp2db  phi2db 0  pulse({vdd} 0 {per/2} 2n 2n 185n {per})

ven    en    0  {vdd*en}
venb   enb   0  {vdd*(1-en)}
vc3    c3    0  {vdd*floor(code/8)}
vc3b   c3b   0  {vdd*(1-floor(code/8))}
vc2    c2    0  {vdd*(floor(code/4)-2*floor(code/8))}
vc2b   c2b   0  {vdd*(1-floor(code/4)+2*floor(code/8))}
vc1    c1    0  {vdd*(floor(code/2)-2*floor(code/4))}
vc1b   c1b   0  {vdd*(1-floor(code/2)+2*floor(code/4))}
vc0    c0    0  {vdd*(code-2*floor(code/2))}
vc0b   c0b   0  {vdd*(1-code+2*floor(code/2))}

xdut   vdd 0 vrefp vrefn vcm topp topn en enb c3 c3b c2 c2b c1 c1b c0 c0b
+      phi1d phi1db phi2d phi2db ofs_array

.option rshunt=1e15
.tran 0.5n {2*per} 0 2n

.control
save i(vtopp) i(vtopn)
let correction = vector(17)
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
  meas tran qp integ i(vtopp) from=582n to=779n
  meas tran qn integ i(vtopn) from=582n to=779n
  let correction[k] = 1000 * (qn - qp) / 2p
  destroy all
  let k = k + 1
end
rusage cputime

let steps = correction[1,15] - correction[0,14]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let code0 = correction[0]
let code15 = correction[15]
let disabled = abs(correction[16])
echo "code0_mv = $&code0"
echo "code15_mv = $&code15"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "disabled_mv = $&disabled"
.endc
.end
