clockgen testbench, gaps, delays and phase 2 width
* ======================================================================
* clockgen.sp        Clock generator driven from ls_up
* ======================================================================

.param period=390.625n

* ----------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------

VDD    vdd    0  {vdd}
VDDL   vddl   0  {vddl}
VSS    vss    0  0

VCLK   src    0  pulse(0 {vddl} 50n 1n 1n {period/2-1n} {period})
RCLK   src    clkl  1k

* ----------------------------------------------------------------------
* Shifter and generator
* ----------------------------------------------------------------------

XLS    vddl vdd vss clkl clk clkb  ls_up
XCG    vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strb strbb  clockgen

* phase lines, 1 pF each
XC1    phi1    vss  cap_cmim w=25.8u l=25.8u
XC2    phi1b   vss  cap_cmim w=25.8u l=25.8u
XC3    phi1d   vss  cap_cmim w=25.8u l=25.8u
XC4    phi1db  vss  cap_cmim w=25.8u l=25.8u
XC5    phi2    vss  cap_cmim w=25.8u l=25.8u
XC6    phi2b   vss  cap_cmim w=25.8u l=25.8u
XC7    phi2d   vss  cap_cmim w=25.8u l=25.8u
XC8    phi2db  vss  cap_cmim w=25.8u l=25.8u

* strobe lines, comparator clock gates
XC9    strb    vss  cap_cmim w=5.77u l=5.77u
XC10   strbb   vss  cap_cmim w=5.77u l=5.77u

.option method=gear reltol=1e-4
.csparam supply={vdd}
.csparam logic={vddl}
.csparam tcycle={period}

* ----------------------------------------------------------------------
* Run and figures, second cycle (CLK rises at 440.6 ns)
* ----------------------------------------------------------------------

.control
tran 1n 1000n
let mid  = supply/2
let lmid = logic/2

* shifter delay
meas tran lsrise trig v(clkl) val=$&lmid td=400n rise=1 targ v(clk) val=$&mid td=400n rise=1
meas tran lsfall trig v(clkl) val=$&lmid td=600n fall=1 targ v(clk) val=$&mid td=600n fall=1
compose lsdelays values $&lsrise $&lsfall
let ls_delay_ns = 1e9*vecmax(lsdelays)

* phase 1 closes, phase 2 opens
meas tran c1a when v(phi1)=$&mid   td=600n fall=1
meas tran c1b when v(phi1b)=$&mid  td=600n rise=1
meas tran c1c when v(phi1d)=$&mid  td=600n fall=1
meas tran c1d when v(phi1db)=$&mid td=600n rise=1
meas tran o2a when v(phi2)=$&mid   td=600n rise=1
meas tran o2b when v(phi2b)=$&mid  td=600n fall=1
meas tran o2c when v(phi2d)=$&mid  td=600n rise=1
meas tran o2d when v(phi2db)=$&mid td=600n fall=1
compose close1 values $&c1a $&c1b $&c1c $&c1d
compose open2  values $&o2a $&o2b $&o2c $&o2d
let gap12 = vecmin(open2) - vecmax(close1)

* phase 2 closes, phase 1 opens in the next cycle
meas tran c2a when v(phi2)=$&mid   td=400n fall=1
meas tran c2b when v(phi2b)=$&mid  td=400n rise=1
meas tran c2c when v(phi2d)=$&mid  td=400n fall=1
meas tran c2d when v(phi2db)=$&mid td=400n rise=1
meas tran o1a when v(phi1)=$&mid   td=400n rise=1
meas tran o1b when v(phi1b)=$&mid  td=400n fall=1
meas tran o1c when v(phi1d)=$&mid  td=400n rise=1
meas tran o1d when v(phi1db)=$&mid td=400n fall=1
compose close2 values $&c2a $&c2b $&c2c $&c2d
compose open1  values $&o1a $&o1b $&o1c $&o1d
let gap21 = vecmin(open1) - vecmax(close2)

compose gaps values $&gap12 $&gap21
let gap_ns = 1e9*vecmin(gaps)

* the same gaps between the 10 % and 90 % points, for reference
let low  = 0.1*supply
let high = 0.9*supply
meas tran s1a when v(phi1)=$&low    td=600n fall=1
meas tran s1b when v(phi1b)=$&high  td=600n rise=1
meas tran s1c when v(phi1d)=$&low   td=600n fall=1
meas tran s1d when v(phi1db)=$&high td=600n rise=1
meas tran p2a when v(phi2)=$&low    td=600n rise=1
meas tran p2b when v(phi2b)=$&high  td=600n fall=1
meas tran p2c when v(phi2d)=$&low   td=600n rise=1
meas tran p2d when v(phi2db)=$&high td=600n fall=1
meas tran s2a when v(phi2)=$&low    td=400n fall=1
meas tran s2b when v(phi2b)=$&high  td=400n rise=1
meas tran s2c when v(phi2d)=$&low   td=400n fall=1
meas tran s2d when v(phi2db)=$&high td=400n rise=1
meas tran p1a when v(phi1)=$&low    td=400n rise=1
meas tran p1b when v(phi1b)=$&high  td=400n fall=1
meas tran p1c when v(phi1d)=$&low   td=400n rise=1
meas tran p1d when v(phi1db)=$&high td=400n fall=1
compose shut1 values $&s1a $&s1b $&s1c $&s1d
compose pass2 values $&p2a $&p2b $&p2c $&p2d
compose shut2 values $&s2a $&s2b $&s2c $&s2d
compose pass1 values $&p1a $&p1b $&p1c $&p1d
let strict12 = vecmin(pass2) - vecmax(shut1)
let strict21 = vecmin(pass1) - vecmax(shut2)
compose strictgaps values $&strict12 $&strict21
let gap_strict_ns = 1e9*vecmin(strictgaps)

* delayed phases, closing edges
let delay1  = c1c - c1a
let delay1b = c1d - c1b
let delay2  = c2c - c2a
let delay2b = c2d - c2b
compose delays values $&delay1 $&delay1b $&delay2 $&delay2b
let delay_ns = 1e9*vecmin(delays)

* phase widths
meas tran phase2 trig v(phi2) val=$&mid td=600n rise=1 targ v(phi2) val=$&mid td=800n fall=1
let phase2_ns = 1e9*phase2
meas tran phase1 trig v(phi1) val=$&mid td=400n rise=1 targ v(phi1) val=$&mid td=600n fall=1
let phase1_ns = 1e9*phase1

* strobe against phase 1
meas tran strbskew trig v(phi1) val=$&mid td=400n rise=1 targ v(strb) val=$&mid td=400n rise=1
let strobe_skew_ns = 1e9*strbskew

* peak line voltage, for the overstress note at ff_cold
meas tran peak1  max v(phi1)  from=400n to=1000n
meas tran peak1d max v(phi1d) from=400n to=1000n
meas tran peak2  max v(phi2)  from=400n to=1000n
meas tran peak2d max v(phi2d) from=400n to=1000n
meas tran dip1b  min v(phi1b) from=400n to=1000n
meas tran dip2b  min v(phi2b) from=400n to=1000n
compose peaks values $&peak1 $&peak1d $&peak2 $&peak2d
compose dips values $&dip1b $&dip2b
let line_peak_v = vecmax(peaks)
let line_dip_v = vecmin(dips)

echo "gap_ns = $&gap_ns"
echo "gap_strict_ns = $&gap_strict_ns"
echo "delay_ns = $&delay_ns"
echo "phase2_ns = $&phase2_ns"
echo "phase1_ns = $&phase1_ns"
echo "ls_delay_ns = $&ls_delay_ns"
echo "strobe_skew_ns = $&strobe_skew_ns"
echo "line_peak_v = $&line_peak_v"
echo "line_dip_v = $&line_dip_v"
rusage time
.endc

.end
