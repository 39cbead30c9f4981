* calibration.sp       Start-up offset search with the logic in the loop
* ======================================================================
* The bridge carries an offset and no signal. cal_ctrl runs through
* d_cosim and drives OFS_EN and OFS_CODE back through 1 kOhm. The
* modulator leaves reset in the first cycle and the logic after 8
* lead-in cycles, so cycles 9 to 40 are the untrimmed window, 41 to 184
* the search and 185 to 248 the read-out. The logic's reset rises a
* quarter cycle after the lead-in's last falling edge, clear of any clock
* edge, so that the next edge is the first the logic counts.
*
* The run starts from an operating point with the supplies up, as the
* transfer deck does, whose lead-in record (doc/lead_in.rst) found the
* loop settled from the first cycle. The read-out stays at 64 cycles: an ideal
* loop of the same coefficients, run at 201 residuals from -0.1 to +0.1 V
* and 26 start states, gives a sinc2 estimate error of at most 4.1 mV at
* 64 cycles, 5.9 mV at 56 and 7.0 mV at 48.

.param offset=0.35
* windows of tools/bridgeadc/windows.py
.param lead_in=8
.param ncycles=248
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/solver.inc
* The calibration runs are the longest of CI. At reltol 1e-3 they take
* half the CPU of 1e-4, and all twenty full runs tried finished (two
* single runs and six in each CI run of eee8a8b, b1a162b and b002cbe),
* with the same six codes as at
* 1e-4 and residuals within 3.8 mV of those at 1e-4, under the read-out's
* 4.1 mV estimate error.
.option reltol=1e-3

* ----------------------------------------------------------------------
* Bridge with offset, 1 kOhm a side, common mode vdd/2
* ----------------------------------------------------------------------

vbrp   brp   0  {vdd/2 + offset/2}
rbrp   brp   inp 1k
vbrn   brn   0  {vdd/2 - offset/2}
rbrn   brn   inn 1k

vrst   rsts  0  pwl(0 0 {per/4} 0 {per/4+1n} {vddl})
rrst   rsts  rst_n 1k
vlrst  lrsts 0  pwl(0 0 {(lead_in+0.25)*per} 0 {(lead_in+0.25)*per+1n} {vddl})
rlrst  lrsts cal_rst_n 1k

* ----------------------------------------------------------------------
* Calibration logic, bridged at VDDL/2
* ----------------------------------------------------------------------

* every bridge and the logic add 1 ns, so the code moves about 3 ns after
* the falling clock edge, well inside phase 2
acal_in  [clk cal_rst_n dout] [clk_d rst_d dout_d] to_logic
acal     [clk_d rst_d dout_d] [done_d en_d c3_d c2_d c1_d c0_d] cal_logic
acal_out [done_d en_d c3_d c2_d c1_d c0_d] [done_o en_o c3_o c2_o c1_o c0_o]
+        to_analog

.model to_logic  adc_bridge (in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n)
.model cal_logic d_cosim    (simulation="$ROOT/build/cosim/cal_ctrl_cosim.so" delay=1n)
.model to_analog dac_bridge (out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n)

ren    en_o  ofs_en 1k
rc3    c3_o  code3 1k
rc2    c2_o  code2 1k
rc1    c1_o  code1 1k
rc0    c0_o  code0 1k
rdone  done_o done 1k
cdone  done  0   50f

xdut   vdd 0 vddl inp inn vrefp vcm vrefn ibias clk rst_n ofs_en code3 code2 code1 code0 dout
+      modulator
cdout  dout  0  0.5p

.ic v(xdut.x1p)=1.5 v(xdut.x1n)=1.5 v(xdut.x2p)=1.5 v(xdut.x2n)=1.5
+ v(xdut.xint1.sump)=1.5 v(xdut.xint1.sumn)=1.5 v(xdut.xint2.sump)=1.5 v(xdut.xint2.sumn)=1.5
+ v(xdut.xint1.xota.cmc)=0.88 v(xdut.xint2.xota.cmc)=0.92

.tran 1n {ncycles*per + per/2} 0 {step_max}

.control

* cosim library check
* ngspice reports a library that is missing or does not load and still
* runs the whole transient, so the run stops here first. The path goes
* through setcs because ngspice lowercases the rest of a control line.
setcs cosim = "$ROOT/build/cosim/cal_ctrl_cosim.so"
set cosim_loads = `python3 -c "import _ctypes, sys; _ctypes.dlopen(sys.argv[1]); print(1)" $cosim || echo 0`
if $cosim_loads = 0
  echo "calibration: $cosim is missing or does not load; build it with make cosim"
  quit 1
end

save v(clk) v(dout) v(ofs_en) v(code3) v(code2) v(code1) v(code0) v(done)
run
rusage cputime
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(clk) v(dout) v(ofs_en) v(code3) v(code2) v(code1) v(code0) v(done)
.endc
.end
