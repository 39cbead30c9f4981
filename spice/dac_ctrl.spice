* ======================================================================
* dac_ctrl.spice        DAC switch gating of D with phi2d
* ======================================================================
* Each side's pair comes from one gate and its inverter: DPB = nand(D,
* PHI2D) and DP = not DPB, so DP rises only after DPB has fallen and falls
* only after DPB has risen. A line that is held high is therefore never
* kicked by its complement while its own pull-up is turning off, which
* lifted DPB and DNB 0.25 V beyond the supply at ss_cold when the two
* lines followed the skewed PHI2D and PHI2DB (design failure notes).

.subckt dac_ctrl VDD VSS D DB PHI2D DP DPB DN DNB

* ----------------------------------------------------------------------
* Local phase buffer
* ----------------------------------------------------------------------
* The phase bus rises in 0.2 ns at ss_cold. Fed straight into the nand
* gates, that edge lifted DNB 0.107 V beyond the supply through the
* gates' own input devices while their pull-ups turned off. Two small
* inverters give the nand inputs an edge of about 1 ns.
XMBP1  PHX   PHI2D  VDD   VDD   sg13_hv_pmos w=1u   l=0.5u   $ first stage, light load
XMBN1  PHX   PHI2D  VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u   $ same
XMBP2  PHL   PHX    VDD   VDD   sg13_hv_pmos w=2u   l=0.5u   $ 30 fF of nand inputs in about 1 ns
XMBN2  PHL   PHX    VSS   VSS   sg13_hv_nmos w=1u   l=0.5u   $ same

* ----------------------------------------------------------------------
* P side
* ----------------------------------------------------------------------

* DPB = nand(D, PHL), PHL the buffered PHI2D
XMPP1  DPB   D      VDD   VDD   sg13_hv_pmos w=3u   l=0.5u   $ 0.2 pF of pmos gates in a few ns; whole supply
XMPP2  DPB   PHL    VDD   VDD   sg13_hv_pmos w=3u   l=0.5u   $ same
XMPN1  DPB   D      DPM   VSS   sg13_hv_nmos w=3u   l=0.5u   $ series pair, doubled
XMPN2  DPM   PHL    VSS   VSS   sg13_hv_nmos w=3u   l=0.5u   $ same

* DP = not DPB
XMPI1  DP    DPB    VDD   VDD   sg13_hv_pmos w=6u   l=0.5u   $ 0.2 pF of nmos gates in a few ns
XMPI2  DP    DPB    VSS   VSS   sg13_hv_nmos w=3u   l=0.5u   $ half the pmos width

* ----------------------------------------------------------------------
* N side
* ----------------------------------------------------------------------

* DNB = nand(DB, PHL)
XMNP1  DNB   DB     VDD   VDD   sg13_hv_pmos w=3u   l=0.5u   $ 0.2 pF of pmos gates in a few ns; whole supply
XMNP2  DNB   PHL    VDD   VDD   sg13_hv_pmos w=3u   l=0.5u   $ same
XMNN1  DNB   DB     DNM   VSS   sg13_hv_nmos w=3u   l=0.5u   $ series pair, doubled
XMNN2  DNM   PHL    VSS   VSS   sg13_hv_nmos w=3u   l=0.5u   $ same

* DN = not DNB
XMNI1  DN    DNB    VDD   VDD   sg13_hv_pmos w=6u   l=0.5u   $ 0.2 pF of nmos gates in a few ns
XMNI2  DN    DNB    VSS   VSS   sg13_hv_nmos w=3u   l=0.5u   $ half the pmos width

* ----------------------------------------------------------------------
* Kick loads
* ----------------------------------------------------------------------
* A stack node floats while both of its devices are off, and a phase edge
* then kicked it a junction drop beyond the rail at ff_cold.
XKPM   DPM   VSS   cap_cmim w=10u   l=10u     $ 150 fF on each stack node
XKNM   DNM   VSS   cap_cmim w=10u   l=10u     $ same

.ends dac_ctrl
