cal_ctrl through d_cosim on a fixed DOUT pattern
* ============================================================================
* cal_ctrl_cosim.sp    cal_ctrl in d_cosim on a fixed DOUT pattern
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vddl    = 1.2
.param tclk    = 390.625n
.param tedge   = 1n
.param trst    = 1.1u
.param cload   = 10f

* Falling edge n after reset release lies at (n + 2.5) tclk. DOUT moves in
* the settling cycles ahead of each counting window (edges 37..68, 73..104,
* 109..140, 145..176), so the pattern high, low, high, low gives code 10.
.param tbit3   = {35.75*tclk}
.param tbit2   = {71.75*tclk}
.param tbit1   = {107.75*tclk}
.param tbit0   = {143.75*tclk}
.param tstop   = {190*tclk}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VVDDL  vddl   0  {vddl}
VCLK   clk    0  PULSE(0 {vddl} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
VRST   rst_n  0  PWL(0 0 {trst} 0 {trst+tedge} {vddl})
VDOUT  dout   0  PWL(0 0
+                    {tbit3} 0 {tbit3+tedge} {vddl}
+                    {tbit2} {vddl} {tbit2+tedge} 0
+                    {tbit1} 0 {tbit1+tedge} {vddl}
+                    {tbit0} {vddl} {tbit0+tedge} 0)

* ----------------------------------------------------------------------------
* Logic through d_cosim
* ----------------------------------------------------------------------------
* The adc_bridge and d_cosim delays are 1 ns each (the XSPICE defaults,
* written out below) and the dac_bridge ramps over 1 ns, so an output
* crosses vddl/2 about 2.75 ns after CLK does. The code therefore still
* changes early in phase 2.
* The vectors are listed MSB first: in_bus[2:0] = clk rst_n dout and
* out_bus[5:0] = done ofs_en ofs_code[3:0].
AIN    [clk rst_n dout]  [clk_d rst_n_d dout_d]  to_logic
ACAL   [clk_d rst_n_d dout_d]
+      [done_d ofs_en_d code3_d code2_d code1_d code0_d]  cal_logic
AOUT   [done_d ofs_en_d code3_d code2_d code1_d code0_d]
+      [done_o ofs_en_o code3_o code2_o code1_o code0_o]  to_analog

.model to_logic   adc_bridge (in_low={vddl/2} in_high={vddl/2}
+                             rise_delay=1n fall_delay=1n)
.model cal_logic  d_cosim    (simulation="build/cosim/cal_ctrl_cosim.so" delay=1n)
.model to_analog  dac_bridge (out_low=0 out_high={vddl} out_undef={vddl/2}
+                             t_rise=1n t_fall=1n)

* ----------------------------------------------------------------------------
* Loads of the modulator's inputs
* ----------------------------------------------------------------------------
RDONE  done_o    done    1k
ROFS   ofs_en_o  ofs_en  1k
RC3    code3_o   code3   1k
RC2    code2_o   code2   1k
RC1    code1_o   code1   1k
RC0    code0_o   code0   1k
CDONE  done      0  {cload}
COFS   ofs_en    0  {cload}
CC3    code3     0  {cload}
CC2    code2     0  {cload}
CC1    code1     0  {cload}
CC0    code0     0  {cload}

.tran 1n {tstop} 0 10n

* ----------------------------------------------------------------------------
* Final code
* ----------------------------------------------------------------------------
.control
run
let last = length(time) - 1
let half = v(vddl)[last] / 2
let final_code = 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
let final_done = v(done)[last] gt half
let final_en = v(ofs_en)[last] gt half
echo "final_code = $&final_code"
echo "done = $&final_done"
echo "ofs_en = $&final_en"
rusage time

* A missing library only prints a note and leaves the outputs at zero
if final_done = 0
  echo "ERROR: done never rose, check that build/cosim/cal_ctrl_cosim.so exists (make cosim)"
  quit 1
end
.endc

.end
