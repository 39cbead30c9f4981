* ======================================================================
* ls_up.spice        Level shifter from VDDL to VDD
* ======================================================================
* Only hv devices exist here, so the input inverter and the pull-downs see
* as little as 1.08 V of gate drive at the slow corner and cold. The
* pull-downs are wide and the cross-coupled loads long and narrow, so the
* pull-downs win the ratio. The loads are strongest against them with VDDL
* at 1.08 V, VDD at 3.6 V and -40 C. There, at ss and sf, a pull-down
* still carries 1.6 times the current of its load at VDD/2, and the
* shifter switches in 6.1 ns (6.5 ns in six mismatch samples).
*
* The latch nodes LB and LT drive only the output inverters. When A falls
* at 1.32 V in 1 ns, the pull-down's gate-drain charge kicks its latch node
* below ground, so each latch node carries a small MIM load that holds the
* kick under 0.1 V.

.subckt ls_up VDDL VDD VSS A Y YB

* input inverter on VDDL
XMPI   AB   A    VDDL  VDDL  sg13_hv_pmos w=2u   l=0.4u   $ weak hv pmos at 1.08 V, light load
XMNI   AB   A    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u

* pull-downs, driven from VDDL
XMN1   LB   A    VSS   VSS   sg13_hv_nmos w=4u   l=0.5u   $ must overpower the load with 1.08 V of drive; sees VDD
XMN2   LT   AB   VSS   VSS   sg13_hv_nmos w=4u   l=0.5u   $ same

* cross-coupled loads
XMP1   LB   LT   VDD   VDD   sg13_hv_pmos w=0.5u l=1u     $ weak on purpose, ratio against the pull-downs
XMP2   LT   LB   VDD   VDD   sg13_hv_pmos w=0.5u l=1u     $ same

* kick loads
XCB    LB   VSS  cap_cmim w=5u l=5u                       $ 38 fF
XCT    LT   VSS  cap_cmim w=5u l=5u                       $ same

* output inverters
XMPO1  Y    LB   VDD   VDD   sg13_hv_pmos w=4u   l=0.5u   $ drives the clock generator or the array gating
XMNO1  Y    LB   VSS   VSS   sg13_hv_nmos w=2u   l=0.5u
XMPO2  YB   LT   VDD   VDD   sg13_hv_pmos w=4u   l=0.5u   $ same
XMNO2  YB   LT   VSS   VSS   sg13_hv_nmos w=2u   l=0.5u

.ends ls_up
