* ======================================================================
* ofs_array.spice      Offset correction array, 15 x 53 fF a side
* ======================================================================
* Units are 5.89 um square cap_cmim (53 fF). Each bit's units share one
* bottom plate, so the array switches by bit. With OFS_EN high, phase 1
* puts a bit's plates on VREFN (P side) when its code bit is 1, else on
* VREFP, mirrored on the N side. Phase 2 and the whole disabled state
* hold every plate on VCM, so a disabled array moves no charge and no
* plate floats.
* Reference selectors are 2 kOhm or less against at most 0.42 pF.

.subckt ofs_array VDD VSS VREFP VREFN VCM TOPP TOPN EN ENB C3 C3B C2 C2B
+ C1 C1B C0 C0B PHI1D PHI1DB PHI2D PHI2DB

* ----------------------------------------------------------------------
* Phase gating, P1 = EN and phi1d, V = not EN or phi2d
* ----------------------------------------------------------------------

* logic across the whole supply, so lengths above the minimum
XMG1N   P1B  EN     G1    VSS  sg13_hv_nmos w=2u   l=0.5u     $ nand of EN and phi1d, light load
XMG2N   G1   PHI1D  VSS   VSS  sg13_hv_nmos w=2u   l=0.5u     $ same
XMG1P   P1B  EN     VDD   VDD  sg13_hv_pmos w=2u   l=0.5u     $ same
XMG2P   P1B  PHI1D  VDD   VDD  sg13_hv_pmos w=2u   l=0.5u     $ same
XMG3N   P1   P1B    VSS   VSS  sg13_hv_nmos w=2u   l=0.5u     $ P1 driver, 25 fF of TG gates in a few ns
XMG3P   P1   P1B    VDD   VDD  sg13_hv_pmos w=4u   l=0.5u     $ twice the nmos width

XMG4N   VB   ENB    VSS   VSS  sg13_hv_nmos w=1u   l=0.5u     $ nor of ENB and phi2d, light load
XMG5N   VB   PHI2D  VSS   VSS  sg13_hv_nmos w=1u   l=0.5u     $ same
XMG4P   VB   ENB    G2    VDD  sg13_hv_pmos w=4u   l=0.5u     $ series pair, four times the nmos
XMG5P   G2   PHI2D  VDD   VDD  sg13_hv_pmos w=4u   l=0.5u     $ same
XMG6N   V    VB     VSS   VSS  sg13_hv_nmos w=2u   l=0.5u     $ V driver, 25 fF of TG gates in a few ns
XMG6P   V    VB     VDD   VDD  sg13_hv_pmos w=4u   l=0.5u     $ twice the nmos width

* ----------------------------------------------------------------------
* Bit 3, 8 units a side
* ----------------------------------------------------------------------

XMRP3N  RP3  C3   VREFN VSS  sg13_hv_nmos w=1u   l=0.5u       $ selector nmos, passes VREFN to the plate
XMRP3P  RP3  C3   VREFP VDD  sg13_hv_pmos w=2u   l=0.5u       $ selector pmos, passes VREFP to the plate
XMSP3N  RP3  P1   BP3   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ phase-1 TG nmos; 0.5u for the whole supply
XMSP3P  RP3  P1B  BP3   VDD  sg13_hv_pmos w=3u   l=0.5u       $ twice the nmos width
XMVP3N  BP3  V    VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ VCM TG nmos, holds the plates in phase 2 and when disabled
XMVP3P  BP3  VB   VCM   VDD  sg13_hv_pmos w=3u   l=0.5u       $ twice the nmos width
XCP3U0  TOPP  BP3  cap_cmim w=5.89u l=5.89u                   $ 53 fF unit, 5.89 um square
XCP3U1  TOPP  BP3  cap_cmim w=5.89u l=5.89u                   $ same
XCP3U2  TOPP  BP3  cap_cmim w=5.89u l=5.89u                   $ same
XCP3U3  TOPP  BP3  cap_cmim w=5.89u l=5.89u                   $ same
XCP3U4  TOPP  BP3  cap_cmim w=5.89u l=5.89u                   $ same
XCP3U5  TOPP  BP3  cap_cmim w=5.89u l=5.89u                   $ same
XCP3U6  TOPP  BP3  cap_cmim w=5.89u l=5.89u                   $ same
XCP3U7  TOPP  BP3  cap_cmim w=5.89u l=5.89u                   $ same

XMRN3N  RN3  C3B  VREFN VSS  sg13_hv_nmos w=1u   l=0.5u       $ same
XMRN3P  RN3  C3B  VREFP VDD  sg13_hv_pmos w=2u   l=0.5u       $ same
XMSN3N  RN3  P1   BN3   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ same
XMSN3P  RN3  P1B  BN3   VDD  sg13_hv_pmos w=3u   l=0.5u       $ same
XMVN3N  BN3  V    VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ same
XMVN3P  BN3  VB   VCM   VDD  sg13_hv_pmos w=3u   l=0.5u       $ same
XCN3U0  TOPN  BN3  cap_cmim w=5.89u l=5.89u                   $ same
XCN3U1  TOPN  BN3  cap_cmim w=5.89u l=5.89u                   $ same
XCN3U2  TOPN  BN3  cap_cmim w=5.89u l=5.89u                   $ same
XCN3U3  TOPN  BN3  cap_cmim w=5.89u l=5.89u                   $ same
XCN3U4  TOPN  BN3  cap_cmim w=5.89u l=5.89u                   $ same
XCN3U5  TOPN  BN3  cap_cmim w=5.89u l=5.89u                   $ same
XCN3U6  TOPN  BN3  cap_cmim w=5.89u l=5.89u                   $ same
XCN3U7  TOPN  BN3  cap_cmim w=5.89u l=5.89u                   $ same

* ----------------------------------------------------------------------
* Bit 2, 4 units a side
* ----------------------------------------------------------------------

XMRP2N  RP2  C2   VREFN VSS  sg13_hv_nmos w=1u   l=0.5u       $ selector nmos, passes VREFN to the plate
XMRP2P  RP2  C2   VREFP VDD  sg13_hv_pmos w=2u   l=0.5u       $ selector pmos, passes VREFP to the plate
XMSP2N  RP2  P1   BP2   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ phase-1 TG nmos; 0.5u for the whole supply
XMSP2P  RP2  P1B  BP2   VDD  sg13_hv_pmos w=3u   l=0.5u       $ twice the nmos width
XMVP2N  BP2  V    VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ VCM TG nmos, holds the plates in phase 2 and when disabled
XMVP2P  BP2  VB   VCM   VDD  sg13_hv_pmos w=3u   l=0.5u       $ twice the nmos width
XCP2U0  TOPP  BP2  cap_cmim w=5.89u l=5.89u                   $ 53 fF unit, 5.89 um square
XCP2U1  TOPP  BP2  cap_cmim w=5.89u l=5.89u                   $ same
XCP2U2  TOPP  BP2  cap_cmim w=5.89u l=5.89u                   $ same
XCP2U3  TOPP  BP2  cap_cmim w=5.89u l=5.89u                   $ same

XMRN2N  RN2  C2B  VREFN VSS  sg13_hv_nmos w=1u   l=0.5u       $ same
XMRN2P  RN2  C2B  VREFP VDD  sg13_hv_pmos w=2u   l=0.5u       $ same
XMSN2N  RN2  P1   BN2   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ same
XMSN2P  RN2  P1B  BN2   VDD  sg13_hv_pmos w=3u   l=0.5u       $ same
XMVN2N  BN2  V    VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ same
XMVN2P  BN2  VB   VCM   VDD  sg13_hv_pmos w=3u   l=0.5u       $ same
XCN2U0  TOPN  BN2  cap_cmim w=5.89u l=5.89u                   $ same
XCN2U1  TOPN  BN2  cap_cmim w=5.89u l=5.89u                   $ same
XCN2U2  TOPN  BN2  cap_cmim w=5.89u l=5.89u                   $ same
XCN2U3  TOPN  BN2  cap_cmim w=5.89u l=5.89u                   $ same

* ----------------------------------------------------------------------
* Bit 1, 2 units a side
* ----------------------------------------------------------------------

XMRP1N  RP1  C1   VREFN VSS  sg13_hv_nmos w=1u   l=0.5u       $ selector nmos, passes VREFN to the plate
XMRP1P  RP1  C1   VREFP VDD  sg13_hv_pmos w=2u   l=0.5u       $ selector pmos, passes VREFP to the plate
XMSP1N  RP1  P1   BP1   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ phase-1 TG nmos; 0.5u for the whole supply
XMSP1P  RP1  P1B  BP1   VDD  sg13_hv_pmos w=3u   l=0.5u       $ twice the nmos width
XMVP1N  BP1  V    VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ VCM TG nmos, holds the plates in phase 2 and when disabled
XMVP1P  BP1  VB   VCM   VDD  sg13_hv_pmos w=3u   l=0.5u       $ twice the nmos width
XCP1U0  TOPP  BP1  cap_cmim w=5.89u l=5.89u                   $ 53 fF unit, 5.89 um square
XCP1U1  TOPP  BP1  cap_cmim w=5.89u l=5.89u                   $ same

XMRN1N  RN1  C1B  VREFN VSS  sg13_hv_nmos w=1u   l=0.5u       $ same
XMRN1P  RN1  C1B  VREFP VDD  sg13_hv_pmos w=2u   l=0.5u       $ same
XMSN1N  RN1  P1   BN1   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ same
XMSN1P  RN1  P1B  BN1   VDD  sg13_hv_pmos w=3u   l=0.5u       $ same
XMVN1N  BN1  V    VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ same
XMVN1P  BN1  VB   VCM   VDD  sg13_hv_pmos w=3u   l=0.5u       $ same
XCN1U0  TOPN  BN1  cap_cmim w=5.89u l=5.89u                   $ same
XCN1U1  TOPN  BN1  cap_cmim w=5.89u l=5.89u                   $ same

* ----------------------------------------------------------------------
* Bit 0, 1 unit a side
* ----------------------------------------------------------------------

XMRP0N  RP0  C0   VREFN VSS  sg13_hv_nmos w=1u   l=0.5u       $ selector nmos, passes VREFN to the plate
XMRP0P  RP0  C0   VREFP VDD  sg13_hv_pmos w=2u   l=0.5u       $ selector pmos, passes VREFP to the plate
XMSP0N  RP0  P1   BP0   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ phase-1 TG nmos; 0.5u for the whole supply
XMSP0P  RP0  P1B  BP0   VDD  sg13_hv_pmos w=3u   l=0.5u       $ twice the nmos width
XMVP0N  BP0  V    VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ VCM TG nmos, holds the plates in phase 2 and when disabled
XMVP0P  BP0  VB   VCM   VDD  sg13_hv_pmos w=3u   l=0.5u       $ twice the nmos width
XCP0U0  TOPP  BP0  cap_cmim w=5.89u l=5.89u                   $ 53 fF unit, 5.89 um square

XMRN0N  RN0  C0B  VREFN VSS  sg13_hv_nmos w=1u   l=0.5u       $ same
XMRN0P  RN0  C0B  VREFP VDD  sg13_hv_pmos w=2u   l=0.5u       $ same
XMSN0N  RN0  P1   BN0   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ same
XMSN0P  RN0  P1B  BN0   VDD  sg13_hv_pmos w=3u   l=0.5u       $ same
XMVN0N  BN0  V    VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u       $ same
XMVN0P  BN0  VB   VCM   VDD  sg13_hv_pmos w=3u   l=0.5u       $ same
XCN0U0  TOPN  BN0  cap_cmim w=5.89u l=5.89u                   $ same

.ends ofs_array
