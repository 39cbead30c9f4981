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

* ----------------------------------------------------------------------
* Solver pacing
* ----------------------------------------------------------------------

* These sources drive nothing. Their corners are breakpoints that hold the
* time step to 1.5 ns from 2 ns to 30 ns after each clock edge, where the
* phases, the strobe and the DAC switch. A long step taken into those
* edges can fail to converge at any smaller step ("Timestep too small").

vpace1 pace1 0      pulse(0 1 {per/2+2n}  1.5n 1.5n 1.5n {per/2})
rpace1 pace1 0      1k
vpace2 pace2 0      pulse(0 1 {per/2+8n}  1.5n 1.5n 1.5n {per/2})
rpace2 pace2 0      1k
vpace3 pace3 0      pulse(0 1 {per/2+14n} 1.5n 1.5n 1.5n {per/2})
rpace3 pace3 0      1k
vpace4 pace4 0      pulse(0 1 {per/2+20n} 1.5n 1.5n 1.5n {per/2})
rpace4 pace4 0      1k
vpace5 pace5 0      pulse(0 1 {per/2+26n} 1.5n 1.5n 1.5n {per/2})
rpace5 pace5 0      1k
