* ofs_charge.sp        Offset array charge per code on an ideal virtual ground
* ======================================================================
* The top plates are sampled on VCM in phase 1 and meet the virtual
* ground of an ideal integrator in phase 2, through ideal switches that
* open on the early phases as the integrator's own top-plate switches do.
* The charge of one phase 2, over that of a 2 pF reference built from the
* integrator's own cap_cmim units and stepped by 1 V, is the correction
* referred to the input. Adjacent codes give the steps. The last run has
* OFS_EN low and code 15.

.param per=390.625n
.param code=0
.param en=1

* ----------------------------------------------------------------------
* Supplies, reference and virtual grounds
* ----------------------------------------------------------------------

vsup   vdd   0      {vdd}
vcm    vcm   0      1.5
vrefp  vrefp 0      2.0
vrefn  vrefn 0      1.0

.model switch sw(vt={vdd/2} vh=0 ron=100 roff=1e12)
sp1p   topp  vcm    phi1 0  switch
sp2p   topp  sump   phi2 0  switch
sp1n   topn  vcm    phi1 0  switch
sp2n   topn  sumn   phi2 0  switch
sp1r   topr  vcm    phi1 0  switch
sp2r   topr  sumr   phi2 0  switch

* ideal integrators, so the charge is read as a voltage on 4 pF
eampp  outp  vcm    vcm  sump  1e6
cintp  sump  outp   4p
eampn  outn  vcm    vcm  sumn  1e6
cintn  sumn  outn   4p
eampr  outr  vcm    vcm  sumr  1e6
cintr  sumr  outr   4p

* reference Cs, bottom plate 1 V higher in phase 2
xcref1 topr  botr   cap_cmim w=25.77u l=25.77u
xcref2 topr  botr   cap_cmim w=25.77u l=25.77u
vbotr  botr  0      pulse(1.5 2.5 {per/2} 2n 2n 185n {per})

* ----------------------------------------------------------------------
* Phases with 2 ns edges, the delayed ones falling 5 ns later, and
* enable and code at the supply
* ----------------------------------------------------------------------

vp1    phi1   0  pulse(0 {vdd} 0 2n 2n 180n {per})
vp2    phi2   0  pulse(0 {vdd} {per/2} 2n 2n 180n {per})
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

.ic v(sump)=1.5 v(sumn)=1.5 v(sumr)=1.5 v(outp)=1.5 v(outn)=1.5 v(outr)=1.5
.option rshunt=1e15
.tran 0.5n {2*per} 0 2n

.control
save v(outp) v(outn) v(outr)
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
  meas tran p1 find v(outp) at=500n
  meas tran p2 find v(outp) at=779n
  meas tran n1 find v(outn) at=500n
  meas tran n2 find v(outn) at=779n
  meas tran r1 find v(outr) at=500n
  meas tran r2 find v(outr) at=779n
  let this = 1000 * ((n2 - n1) - (p2 - p1)) / abs(r2 - r1)
  let correction[k] = this
  echo "code $&k: $&this"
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
