* int1_gain.sp         First integrator charge gain on an ideal virtual ground
* ======================================================================
* The switches and capacitors of the first integrator integrate a DC
* input onto ideal amplifiers, with the DAC switches held open. The charge
* gain Cs/Ci is the change of the differential output per cycle over the
* differential input, taken from runs at +vin and -vin so that charge
* injection cancels.

.param per=390.625n
.param vin=0.2

* ----------------------------------------------------------------------
* Supplies, reference and input
* ----------------------------------------------------------------------

vsup   vdd   0      {vdd}
vcm    vcm   0      1.5
vrefp  vrefp 0      2.0
vrefn  vrefn 0      1.0
vinp   inp   0      {1.5 + vin/2}
vinn   inn   0      {1.5 - vin/2}

* ----------------------------------------------------------------------
* Phases with 2 ns edges, the delayed ones falling 5 ns later
* ----------------------------------------------------------------------

* Phase 1 is on at the operating point, so that no plate floats there.
vp1    phi1   0  pulse({vdd} 0 182n 2n 2n {per-186n} {per})
vp1b   phi1b  0  pulse(0 {vdd} 182n 2n 2n {per-186n} {per})
vp1d   phi1d  0  pulse({vdd} 0 187n 2n 2n {per-191n} {per})
vp1db  phi1db 0  pulse(0 {vdd} 187n 2n 2n {per-191n} {per})
vp2    phi2   0  pulse(0 {vdd} {per/2} 2n 2n 180n {per})
vp2b   phi2b  0  pulse({vdd} 0 {per/2} 2n 2n 180n {per})
vp2d   phi2d  0  pulse(0 {vdd} {per/2} 2n 2n 185n {per})
vp2db  phi2db 0  pulse({vdd} 0 {per/2} 2n 2n 185n {per})

* DAC switches held open
vdp    dp    0      0
vdpb   dpb   0      {vdd}
vdn    dn    0      0
vdnb   dnb   0      {vdd}

* ----------------------------------------------------------------------
* Device under test on ideal inverting amplifiers
* ----------------------------------------------------------------------

xdut   vdd 0 inp inn vrefp vrefn vcm sump sumn outp outn topp topn
+      phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb int1_sc

eampp  outp  vcm    vcm  sump  1e6
eampn  outn  vcm    vcm  sumn  1e6
rdcp   sump  vcm    1e12
rdcn   sumn  vcm    1e12

.ic v(sump)=1.5 v(sumn)=1.5 v(outp)=1.5 v(outn)=1.5
.tran 0.5n {5.3*per} 0 2n

.control
save v(outp) v(outn)
let result = vector(2)
let k = 0
while k lt 2
  if k eq 0
    alterparam vin = 0.2
  else
    alterparam vin = -0.2
  end
  reset
  run
  let vout = v(outp) - v(outn)
  meas tran first find vout at=1.2e-6
  meas tran last  find vout at=1.98e-6
  let result[k] = (last - first) / 2
  destroy all
  let k = k + 1
end
rusage cputime
let charge_gain = (result[0] - result[1]) / 0.4
echo "charge_gain = $&charge_gain"
.endc
.end
