ls_up testbench, delay and static current
* ======================================================================
* ls_up.sp        Level shifter delay and static current
* ======================================================================

* ----------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------

VDD    vdd   0  {vdd}
VDDL   vddl  0  {vddl}
VSS    vss   0  0

VIN    src   0  pulse(0 {vddl} 20n 1n 1n 200n 400n)
RIN    src   a  1k

* ----------------------------------------------------------------------
* Shifter with light loads
* ----------------------------------------------------------------------

XLS    vddl vdd vss a y yb  ls_up
XCY    y    vss  cap_cmim w=5.77u l=5.77u
XCYB   yb   vss  cap_cmim w=5.77u l=5.77u

.option method=gear reltol=1e-4
.csparam supply={vdd}
.csparam logic={vddl}

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------

.control
tran 0.05n 400n
let inmid  = logic/2
let outmid = supply/2

meas tran trise  trig v(a) val=$&inmid rise=1 targ v(y)  val=$&outmid rise=1
meas tran tfall  trig v(a) val=$&inmid fall=1 targ v(y)  val=$&outmid fall=1
meas tran tbrise trig v(a) val=$&inmid fall=1 targ v(yb) val=$&outmid rise=1
meas tran tbfall trig v(a) val=$&inmid rise=1 targ v(yb) val=$&outmid fall=1
compose delays values $&trise $&tfall $&tbrise $&tbfall
let delay_ns = 1e9*vecmax(delays)

* static current with A high, then with A low
meas tran ihigh  avg i(VDD)  from=180n to=215n
meas tran ilow   avg i(VDD)  from=380n to=400n
meas tran ilhigh avg i(VDDL) from=180n to=215n
meas tran illow  avg i(VDDL) from=380n to=400n
compose currents values $&ihigh $&ilow $&ilhigh $&illow
let static_ua = 1e6*vecmax(abs(currents))

echo "delay_ns = $&delay_ns"
echo "static_ua = $&static_ua"
rusage time
.endc

.end
