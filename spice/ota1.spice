* ==========================================================================
* ota1.spice          OTA A, folded cascode with SC CMFB
* ==========================================================================

.subckt ota1 VDD VSS INP INN OUTP OUTN VCM VBN VBNC VBP VBPC PHI1 PHI1B PHI2 PHI2B

* ---- input pair and tail ---------------------------------------------------
XMT   TAIL  VBN   VSS   VSS  sg13_hv_nmos w=60u  l=2u  ng=6      $ 12 x VBN reference, 120 uA for settling at ss_hot
XM1   FOLDN INP   TAIL  VSS  sg13_hv_nmos w=300u l=1.5u ng=32    $ 450 um2: their flicker is most of the noise at ss 125 C. 32 fingers stay in the model's 10 um
XM2   FOLDP INN   TAIL  VSS  sg13_hv_nmos w=300u l=1.5u ng=32

* ---- folding current sources -------------------------------------------------
XMP1  FOLDN VBP   VDD   VDD  sg13_hv_pmos w=300u l=5u  ng=32     $ VBP density at 120 uA, the whole tail, so no cascode starves while slewing; 5 um long for flicker
XMP2  FOLDP VBP   VDD   VDD  sg13_hv_pmos w=300u l=5u  ng=32

* ---- output branches -----------------------------------------------------------
XMPC1 OUTN  VBPC  FOLDN VDD  sg13_hv_pmos w=30u  l=0.5u ng=3     $ bias cascode density at 60 uA, short for a high folding pole
XMPC2 OUTP  VBPC  FOLDP VDD  sg13_hv_pmos w=30u  l=0.5u ng=3
XMNC1 OUTN  VBNC  SINKN VSS  sg13_hv_nmos w=15u  l=0.5u ng=3     $ bias cascode density at 60 uA
XMNC2 OUTP  VBNC  SINKP VSS  sg13_hv_nmos w=15u  l=0.5u ng=3
XMN1  SINKN CMC   VSS   VSS  sg13_hv_nmos w=76.5u l=6u ng=12     $ width centres CMC on VBN with the clocks running, 6 um long for flicker
XMN2  SINKP CMC   VSS   VSS  sg13_hv_nmos w=76.5u l=6u ng=12

* ---- common-mode sensing -----------------------------------------------------------
XCCP  OUTP  CMC   cap_cmim w=11.5u l=11.5u                       $ 200 fF against about 1 pF of sink gates
XCCN  OUTN  CMC   cap_cmim w=11.5u l=11.5u
XCSP  TOPP  BOTP  cap_cmim w=8.1u  l=8.1u                        $ 100 fF, a third of the error removed each cycle
XCSN  TOPN  BOTN  cap_cmim w=8.1u  l=8.1u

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
.ends ota1
