* ======================================================================
* model_comparator.sp  Comparator thresholds on a slow triangle
* ======================================================================
* The differential input ramps from -@SPAN@ to +@SPAN@ and back in
* @STEPS@ strobes each way, one decision a cycle, so the up and down
* thresholds come from the cycles at which D changes. D is read at the
* end of each phase 2, after the SR latch has held it for the cycle.

.param period = 390.625n
.param vcmv   = 1.5
.param span   = @SPAN@
.param steps  = @STEPS@
.param tstart = {50n + period}

VDD    vdd    0  {vdd}
VSS    vss    0  0

* VBN from the reference device of the bias mirror
IBN    vdd    vbn  10u
XMBN   vbn    vbn  vss  vss  sg13_hv_nmos w=5u l=2u

* strobe high in phase 1, first rise at 50 ns
VSTRB  strbs  0  pulse(0 {vdd} 50n 1n 1n {period/2-1n} {period})
VSTRBB strbbs 0  pulse({vdd} 0 50n 1n 1n {period/2-1n} {period})
RSTRB  strbs  strb   1k
RSTRBB strbbs strbb  1k

* reset released in phase 2 of the first cycle
VRST   rsts   0  pwl(0 0 300n 0 301n {vdd})
RRST   rsts   rstb  1k

* The ramp starts at a strobe, so the strobes on both slopes meet the
* same levels and a comparator without hysteresis reads none.
VRAMP  vd     0  pwl(0 {-span} {tstart} {-span}
+                    {tstart+steps*period} {span}
+                    {tstart+2*steps*period} {-span})
BINP   inps   0  v = {vcmv} + v(vd)/2
BINN   inns   0  v = {vcmv} - v(vd)/2
RINP   inps   inp  1k
RINN   inns   inn  1k
XCINP  inp    vss  cap_cmim w=5.77u l=5.77u
XCINN  inn    vss  cap_cmim w=5.77u l=5.77u

XCMP   vdd vss inp inn strb strbb rstb vbn d db comparator
XLD    d      vss  cap_cmim w=11.5u l=11.5u
XLDB   db     vss  cap_cmim w=11.5u l=11.5u

.tran 0.5n {tstart + 2*steps*period + period} 0 2n

.control
set noaskquit
set num_threads=1
save v(strb) v(d) v(vd)
run
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(strb) v(d) v(vd)
.endc
.end
