comparator testbench, decision time, hysteresis, power and reset
* ======================================================================
* comparator.sp        Comparator with its dac_ctrl and ls_down loads
* ======================================================================

.param period=390.625n
.param vcm=1.5

* ----------------------------------------------------------------------
* Supplies, bias and clocks
* ----------------------------------------------------------------------

VDD    vdd    0  {vdd}
VDDC   vddc   0  {vdd}
VDDL   vddl   0  {vddl}
VSS    vss    0  0

* VBN from the contract reference device
IBN    vddc   vbn  10u
XMBN   vbn    vbn  vss  vss  sg13_hv_nmos w=5u l=2u

* strobe high in phase 1, first rise at 50 ns
VSTRB  strbs  0  pulse(0 {vdd} 50n 1n 1n {period/2-1n} {period})
VSTRBB strbbs 0  pulse({vdd} 0 50n 1n 1n {period/2-1n} {period})
RSTRB  strbs  strb   1k
RSTRBB strbbs strbb  1k

* delayed phase 2 for the dac_ctrl load
* PHI2D is held high for the first 20 ns. With PHI2D and DB both low, the
* dac_ctrl stack nodes DNM and DPM sit between devices that are off, and
* the operating point at ff_cold and ss_cold then converged only by the
* transient fallback. STRB and RSTB are low at the start, so the latch
* nodes start at VDD and D starts high.
VP2D   p2dp   0     pulse(0 {vdd} 250n 1n 1n {period/2-10n} {period})
VP2S   p2ds   p2dp  pwl(0 {vdd} 20n {vdd} 21n 0)
RP2D   p2ds   phi2d  1k

* reset released in phase 2 of the first cycle
VRST   rsts   0  pwl(0 0 300n 0 301n {vdd})
RRST   rsts   rstb  1k

* ----------------------------------------------------------------------
* Input, OTA B outputs through 1 kOhm
* ----------------------------------------------------------------------

* The input is the sum of three programs, one a pass (mode 1 to 3), on
* top of vbase: a coarse ramp that finds the threshold within 2 mV, a
* fine ramp up and down around it for offset and hysteresis, and the
* decision cycles at -1 mV, +1 mV and -1 mV about the fine threshold.
* Centring on the measured threshold keeps the 1 mV overdrive exact
* when mismatch moves the offset by several millivolts.
.param mode=1 vbase=0
.param on1={mode == 1 ? 1 : 0}
.param on2={mode == 2 ? 1 : 0}
.param on3={mode == 3 ? 1 : 0}
VCOARSE vd  vd1 pwl(0 {-20m*on1} 400n {-20m*on1} {400n+20*period} {20m*on1})
VFINE   vd1 vd2 pwl(0 {-3m*on2} 400n {-3m*on2} {400n+30*period} {3m*on2}
+                   {400n+60*period} {-3m*on2})
VDECIDE vd2 vd3 pwl(0 {-1m*on3} 700n {-1m*on3} 701n {1m*on3} 1100n {1m*on3}
+                   1101n {-1m*on3})
VBASE   vd3 0   {vbase}
BINP   inps   0  v={vcm}+v(vd)/2
BINN   inns   0  v={vcm}-v(vd)/2
RINP   inps   inp  1k
RINN   inns   inn  1k
XCINP  inp    vss  cap_cmim w=5.77u l=5.77u
XCINN  inn    vss  cap_cmim w=5.77u l=5.77u

* ----------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------

XCMP   vdd vss inp inn strb strbb rstb vbn d db  comparator
XDAC   vddc vss d db phi2d dp dpb dn dnb  dac_ctrl
XLD    vddc vddl vss d dout  ls_down
XC1    dp     vss  cap_cmim w=11.5u l=11.5u
XC2    dpb    vss  cap_cmim w=11.5u l=11.5u
XC3    dn     vss  cap_cmim w=11.5u l=11.5u
XC4    dnb    vss  cap_cmim w=11.5u l=11.5u
XC5    dout   vss  cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-4
.csparam supply={vdd}
.csparam logic={vddl}

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------

.control
let mid  = supply/2
let high = 0.9*supply
let low  = 0.1*supply
set mid  = $&mid
set high = $&high
set low  = $&low

* coarse threshold, 2 mV a cycle from -20 mV (four sigma of the offset)
tran 0.5n 8.3125u
meas tran tcoarse when v(d)=$mid td=400n rise=1
meas tran vcoarse find v(vd) at=tcoarse
let centre = vcoarse - 1m
set centre = $&centre

* fine thresholds, 0.2 mV a cycle over +-3 mV about the coarse one
alterparam mode = 2
alterparam vbase = $centre
reset
tran 0.5n 23.9375u
meas tran tup   when v(d)=$mid td=400n rise=1
meas tran tdown when v(d)=$mid td=12.11875u fall=1
meas tran vup   find v(vd) at=tup
meas tran vdown find v(vd) at=tdown
let hysteresis_mv = 1e3*(vup - vdown)
let offset_mv = 1e3*(vup + vdown)/2
let threshold = (vup + vdown)/2
set threshold = $&threshold
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"

* decision cycles about the fine threshold
alterparam mode = 3
alterparam vbase = $threshold
reset
tran 0.5n 1.96u
let mid  = supply/2
let high = 0.9*supply
let low  = 0.1*supply

* D through reset, while the latch decides D = 0, and up to the next strobe
meas tran reset_d_v min v(d) from=50n to=435n

* decision for -1 mV, +1 mV, -1 mV; D settled to 10 % of the supply
meas tran tdec1 trig v(strb) val=$&mid td=400n  rise=1 targ v(d) val=$&low  td=400n  fall=1
meas tran tdec2 trig v(strb) val=$&mid td=800n  rise=1 targ v(d) val=$&high td=800n  rise=1
meas tran tdec3 trig v(strb) val=$&mid td=1200n rise=1 targ v(d) val=$&low  td=1200n fall=1
compose decisions values $&tdec1 $&tdec2 $&tdec3
let decision_ns = 1e9*vecmax(decisions)

* loads: DOUT through ls_down, DAC lines after phi2d (cycle 2, D = 1)
let lmid = logic/2
meas tran doutr trig v(d) val=$&mid td=800n  rise=1 targ v(dout) val=$&lmid td=800n  rise=1
meas tran doutf trig v(d) val=$&mid td=1200n fall=1 targ v(dout) val=$&lmid td=1200n fall=1
compose doutdelays values $&doutr $&doutf
let dout_delay_ns = 1e9*vecmax(doutdelays)
meas tran dpr  trig v(phi2d) val=$&mid td=1000n rise=1 targ v(dp)  val=$&mid td=1000n rise=1
meas tran dpbf trig v(phi2d) val=$&mid td=1000n rise=1 targ v(dpb) val=$&mid td=1000n fall=1
meas tran dpf  trig v(phi2d) val=$&mid td=1200n fall=1 targ v(dp)  val=$&mid td=1200n fall=1
meas tran dpbr trig v(phi2d) val=$&mid td=1200n fall=1 targ v(dpb) val=$&mid td=1200n rise=1
compose dacdelays values $&dpr $&dpbf $&dpf $&dpbr
let dac_delay_ns = 1e9*vecmax(dacdelays)
meas tran dnidle find v(dn) at=1180n

* kickback through the 1 kOhm sources, over the decision cycles
let kick = abs(v(inp) - v(inps))
meas tran kickpeak max kick from=400n to=1.6u
let kickback_mv = 1e3*kickpeak
let kickdiff = abs(v(inp) - v(inn) - v(vd))
meas tran kickdiffpeak max kickdiff from=400n to=1.6u
let kickback_diff_mv = 1e3*kickdiffpeak

* comparator supply alone, four cycles that toggle D
meas tran icmp avg i(VDD) from=440.625n to=1.953125u
let power_uw = -1e6*icmp*supply

echo "decision_ns = $&decision_ns"
echo "power_uw = $&power_uw"
echo "reset_d_v = $&reset_d_v"
echo "dout_delay_ns = $&dout_delay_ns"
echo "dac_delay_ns = $&dac_delay_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
rusage time
.endc

.end
