* solver.inc           Solver settings of the whole-modulator decks
* ======================================================================

* Options
* reltol 1e-4 is the tightest set that has finished every full-length
* whole-modulator run on record. reltol 1e-3 halves the time points and
* gave the same sinc2 means at every corner, but stopped with a time step
* too small in one transfer run of 26 (Design failures and fixes, run
* time of the whole-modulator benches). A deck that takes 1e-3 sets it
* after this include and gives its own reason there. rshunt gives every
* node 1 pS to ground. Without it the operating point fails at ss_cold, where
* nodes between two off switches have almost no DC path. KLU solves the
* matrix of the extracted first integrator's coupling capacitors 12 %
* faster than the sparse solver, with the same sinc2 means; no deck that
* includes this file runs .noise, which KLU breaks.
.option klu method=gear reltol=1e-4 chgtol=1e-13 rshunt=1e12
.param step_max=20n

* ----------------------------------------------------------------------
* Pacing breakpoints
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
