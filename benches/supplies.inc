* supplies.inc         Supplies, reference, bias current and clock
* ======================================================================
* Each signal source has the output impedance of a real driver: 50 Ohm on
* each reference line, 10 MOhm across the bias current, 100 Ohm and 1 ns
* edges on the clock. Phase 1 follows CLK high, and the first rising edge
* comes half a period in.
*
* The supplies are ideal sources, standing for a regulated supply with its
* bypass. With 0.5 Ohm on VDD and 2 Ohm on VDDL, with or without 1 nF of
* bypass, ngspice stopped with a time step too small on a supply node
* every few tens of cycles.

.param per=390.625n

vsup   vdd   0      {vdd}
vsupl  vddl  0      {vddl}

vrefp  refp  0      2.0
rrefp  refp  vrefp  50
vrefc  refc  0      1.5
rrefc  refc  vcm    50
vrefn  refn  0      1.0
rrefn  refn  vrefn  50

ibias  vdd   ibias  10u
rbias  vdd   ibias  10Meg

vclk   clks  0      pulse(0 {vddl} {per/2} 1n 1n {per/2-1n} {per})
rclk   clks  clk    100
