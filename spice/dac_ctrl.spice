* ======================================================================
* dac_ctrl.spice        DAC switch gating of D with phi2d
* ======================================================================
* Each output comes from a single gate, so DP and DPB switch together.
* DP = nor(DB, PHI2DB) equals D and PHI2D while D and DB are complements.

.subckt dac_ctrl VDD VSS D DB PHI2D PHI2DB DP DPB DN DNB

* ----------------------------------------------------------------------
* P side
* ----------------------------------------------------------------------

* DPB = nand(D, PHI2D)
XMPP1  DPB   D      VDD   VDD   sg13_hv_pmos w=3u   l=0.5u   $ 0.2 pF in a few ns; whole supply
XMPP2  DPB   PHI2D  VDD   VDD   sg13_hv_pmos w=3u   l=0.5u   $ same
XMPN1  DPB   D      DPM   VSS   sg13_hv_nmos w=3u   l=0.5u   $ series pair, doubled
XMPN2  DPM   PHI2D  VSS   VSS   sg13_hv_nmos w=3u   l=0.5u   $ same

* DP = nor(DB, PHI2DB)
XMPP3  DPP   DB     VDD   VDD   sg13_hv_pmos w=6u   l=0.5u   $ series pair, doubled
XMPP4  DP    PHI2DB DPP   VDD   sg13_hv_pmos w=6u   l=0.5u   $ same
XMPN3  DP    DB     VSS   VSS   sg13_hv_nmos w=1.5u l=0.5u   $ 0.2 pF; whole supply
XMPN4  DP    PHI2DB VSS   VSS   sg13_hv_nmos w=1.5u l=0.5u   $ same

* ----------------------------------------------------------------------
* N side
* ----------------------------------------------------------------------

* DNB = nand(DB, PHI2D)
XMNP1  DNB   DB     VDD   VDD   sg13_hv_pmos w=3u   l=0.5u   $ 0.2 pF in a few ns; whole supply
XMNP2  DNB   PHI2D  VDD   VDD   sg13_hv_pmos w=3u   l=0.5u   $ same
XMNN1  DNB   DB     DNM   VSS   sg13_hv_nmos w=3u   l=0.5u   $ series pair, doubled
XMNN2  DNM   PHI2D  VSS   VSS   sg13_hv_nmos w=3u   l=0.5u   $ same

* DN = nor(D, PHI2DB)
XMNP3  DNP   D      VDD   VDD   sg13_hv_pmos w=6u   l=0.5u   $ series pair, doubled
XMNP4  DN    PHI2DB DNP   VDD   sg13_hv_pmos w=6u   l=0.5u   $ same
XMNN3  DN    D      VSS   VSS   sg13_hv_nmos w=1.5u l=0.5u   $ 0.2 pF; whole supply
XMNN4  DN    PHI2DB VSS   VSS   sg13_hv_nmos w=1.5u l=0.5u   $ same

* ----------------------------------------------------------------------
* Kick loads
* ----------------------------------------------------------------------
* A stack node floats while both of its devices are off, and a phase edge
* then kicked it a junction drop beyond the rail at ff_cold.
XKPM   DPM   VSS   cap_cmim w=10u   l=10u     $ 150 fF on each stack node
XKPP   DPP   VSS   cap_cmim w=10u   l=10u     $ same
XKNM   DNM   VSS   cap_cmim w=10u   l=10u     $ same
XKNP   DNP   VSS   cap_cmim w=10u   l=10u     $ same

.ends dac_ctrl
