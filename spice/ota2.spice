* ==========================================================================
* ota2.spice          OTA B, folded cascode with SC CMFB
* ==========================================================================

.subckt ota2 VDD VSS INP INN OUTP OUTN VCM VBN VBNC VBP VBPC PHI1 PHI1B PHI2 PHI2B

* ---- input pair and tail ---------------------------------------------------
XMT   TAIL  VBN   VSS   VSS  sg13_hv_nmos w=10u  l=2u            $ 2 x VBN reference, 20 uA
XM1   FOLDN INP   TAIL  VSS  sg13_hv_nmos w=40u  l=1u   ng=4     $ weak inversion for gm, its noise and offset are shaped by the first stage
XM2   FOLDP INN   TAIL  VSS  sg13_hv_nmos w=40u  l=1u   ng=4

* ---- folding current sources -------------------------------------------------
XMP1  FOLDN VBP   VDD   VDD  sg13_hv_pmos w=20u  l=2u  ng=2      $ 2 x VBP reference, 20 uA
XMP2  FOLDP VBP   VDD   VDD  sg13_hv_pmos w=20u  l=2u  ng=2

* ---- output branches -----------------------------------------------------------
XMPC1 OUTN  VBPC  FOLDN VDD  sg13_hv_pmos w=5u   l=0.5u          $ bias cascode density at 10 uA
XMPC2 OUTP  VBPC  FOLDP VDD  sg13_hv_pmos w=5u   l=0.5u
XMNC1 OUTN  VBNC  SINKN VSS  sg13_hv_nmos w=2.5u l=0.5u          $ bias cascode density at 10 uA
XMNC2 OUTP  VBNC  SINKP VSS  sg13_hv_nmos w=2.5u l=0.5u
XMN1  SINKN CMC   VSS   VSS  sg13_hv_nmos w=6u   l=2u            $ 1.2 x VBN reference, centres CMC on VBN with the clocks running
XMN2  SINKP CMC   VSS   VSS  sg13_hv_nmos w=6u   l=2u

* ---- common-mode sensing -----------------------------------------------------------
XCCP  OUTP  CMC   cap_cmim w=5.7u  l=5.7u                        $ 50 fF, small beside Ci2
XCCN  OUTN  CMC   cap_cmim w=5.7u  l=5.7u
XCSP  TOPP  BOTP  cap_cmim w=4u    l=4u                          $ 25 fF, a third of the error removed each cycle
XCSN  TOPN  BOTN  cap_cmim w=4u    l=4u

* ---- refresh to VCM and VBN in phase 2 ---------------------------------------------
* The switch gates swing the whole supply, so every switch has 0.5 um channels.
XS1N  TOPP  PHI2  VCM   VSS  sg13_hv_nmos w=0.5u l=0.5u
XS1P  TOPP  PHI2B VCM   VDD  sg13_hv_pmos w=1u   l=0.5u
XS2N  BOTP  PHI2  VBN   VSS  sg13_hv_nmos w=0.5u l=0.5u
XS2P  BOTP  PHI2B VBN   VDD  sg13_hv_pmos w=1u   l=0.5u
XS3N  TOPN  PHI2  VCM   VSS  sg13_hv_nmos w=0.5u l=0.5u
XS3P  TOPN  PHI2B VCM   VDD  sg13_hv_pmos w=1u   l=0.5u
XS4N  BOTN  PHI2  VBN   VSS  sg13_hv_nmos w=0.5u l=0.5u
XS4P  BOTN  PHI2B VBN   VDD  sg13_hv_pmos w=1u   l=0.5u

* ---- sharing with the sense capacitors in phase 1 --------------------------------------
XS5N  TOPP  PHI1  OUTP  VSS  sg13_hv_nmos w=0.5u l=0.5u
XS5P  TOPP  PHI1B OUTP  VDD  sg13_hv_pmos w=1u   l=0.5u
XS6N  BOTP  PHI1  CMC   VSS  sg13_hv_nmos w=0.5u l=0.5u
XS6P  BOTP  PHI1B CMC   VDD  sg13_hv_pmos w=1u   l=0.5u
XS7N  TOPN  PHI1  OUTN  VSS  sg13_hv_nmos w=0.5u l=0.5u
XS7P  TOPN  PHI1B OUTN  VDD  sg13_hv_pmos w=1u   l=0.5u
XS8N  BOTN  PHI1  CMC   VSS  sg13_hv_nmos w=0.5u l=0.5u
XS8P  BOTN  PHI1B CMC   VDD  sg13_hv_pmos w=1u   l=0.5u

* ---- wire loads -------------------------------------------------------------------------
XCWOP OUTP  VSS   cparasitic c=5f
XCWON OUTN  VSS   cparasitic c=5f
XCWIP INP   VSS   cparasitic c=5f
XCWIN INN   VSS   cparasitic c=5f
.ends ota2
