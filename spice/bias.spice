* ==========================================================================
* bias.spice          Cascoded bias lines from the 10 uA reference
* ==========================================================================

.subckt bias VDD VSS IBIAS VBN VBNC VBP VBPC

* ---- reference input -------------------------------------------------------
XMN1  NSN   VBN   VSS   VSS  sg13_hv_nmos w=5u   l=2u    $ VBN reference device itself
XMN1C IBIAS VBNC  NSN   VSS  sg13_hv_nmos w=2.5u l=0.5u  $ cascode at the OTA cascode density
* IBIAS and VBN are one net, joined by a short poly strip so that they stay two pins.
XRJ   IBIAS VBN   VSS        rppd w=1u l=2u

* ---- VBP line --------------------------------------------------------------
XMN2  VBP   VBN   VSS   VSS  sg13_hv_nmos w=4.6u l=2u    $ uncascoded so that it always starts, 8 % narrow for its higher drain voltage
XMP2C VBP   VBPC  NSP   VDD  sg13_hv_pmos w=5u   l=0.5u  $ cascode at the OTA cascode density
XMP2  NSP   VBP   VDD   VDD  sg13_hv_pmos w=10u  l=2u    $ VBP reference device

* ---- VBNC line -------------------------------------------------------------
XMP3  NC3   VBP   VDD   VDD  sg13_hv_pmos w=10u  l=2u    $ 10 uA from VBP
XMP3C VBNC  VBPC  NC3   VDD  sg13_hv_pmos w=5u   l=0.5u
XMN3  VBNC  VBNC  VSS   VSS  sg13_hv_nmos w=1.2u l=4u    $ weak diode puts the cascode sources near 0.5 V

* ---- VBPC line -------------------------------------------------------------
XMN4  VBPC  VBN   VSS   VSS  sg13_hv_nmos w=5u   l=2u    $ 10 uA from VBN alone, so no loop can rest at zero
XMP4  VBPC  VBPC  VDD   VDD  sg13_hv_pmos w=2u   l=2.2u  $ weak diode puts the cascode sources near VDD - 0.5 V

* ---- decoupling ---------------------------------------------------------------
XCDN  VBN   VSS   cap_cmim w=25.8u l=25.8u                $ 1 pF holds VBN against clock kicks from the OTA tails and CMFB
XCDP  VBPC  VDD   cap_cmim w=25.8u l=25.8u                $ 1 pF, the VBPC diode is weak
.ends bias
