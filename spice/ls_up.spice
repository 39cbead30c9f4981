* ======================================================================
* ls_up.spice        Level shifter from VDDL to VDD
* ======================================================================
* Only hv devices exist here, so the input inverter and the pull-downs see
* as little as 1.08 V of gate drive at the slow corner and cold. The
* pull-downs are wide and the cross-coupled loads long and narrow, so the
* pull-downs win the ratio at every corner. Y and YB are the latch nodes
* themselves, with no output inverters, to keep the seven instances cheap
* to simulate; their loads only slow the rising edge.

.subckt ls_up VDDL VDD VSS A Y YB

* input inverter on VDDL
XMPI   AB   A    VDDL  VDDL  sg13_hv_pmos w=2u   l=0.4u   $ weak hv pmos at 1.08 V, light load
XMNI   AB   A    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u

* pull-downs, driven from VDDL
XMN1   YB   A    VSS   VSS   sg13_hv_nmos w=4u   l=0.5u   $ must overpower the load with 1.08 V of drive; sees VDD
XMN2   Y    AB   VSS   VSS   sg13_hv_nmos w=4u   l=0.5u   $ same

* cross-coupled loads, also the outputs
XMP1   YB   Y    VDD   VDD   sg13_hv_pmos w=0.5u l=1u     $ weak on purpose, ratio against the pull-downs
XMP2   Y    YB   VDD   VDD   sg13_hv_pmos w=0.5u l=1u     $ same

.ends ls_up
