* ======================================================================
* ls_down.spice        Output stage from VDD to VDDL
* ======================================================================
* The output inverter runs from VDDL and takes the full VDD swing at its
* gates, so its pmos is cut off hard when A is high. XMPY is split into
* two 8 um fingers, because the hv model is valid up to 10 um a finger.

.subckt ls_down VDD VDDL VSS A Y

XMPA   AB    A     VDD   VDD   sg13_hv_pmos w=4u   l=0.5u        $ drives the wide output gates; whole supply
XMNA   AB    A     VSS   VSS   sg13_hv_nmos w=2u   l=0.5u        $ same

XMPY   Y     AB    VDDL  VDDL  sg13_hv_pmos w=16u  l=0.5u ng=2   $ 1 pF with 1.08 V of drive at slow and cold; gate swings VDD
XMNY   Y     AB    VSS   VSS   sg13_hv_nmos w=2u   l=0.5u        $ full VDD drive; VDD on its gate

.ends ls_down
