* ======================================================================
* integrator2.spice    Second integrator with OTA B
* ======================================================================

.subckt integrator2 VDD VSS INP INN VREFP VREFN VCM OUTP OUTN
+ VBN VBNC VBP VBPC PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB
+ DP DPB DN DNB

XSC   VDD VSS INP INN VREFP VREFN VCM SUMP SUMN OUTP OUTN
+     PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB DP DPB DN DNB int2_sc

XOTA  VDD VSS SUMN SUMP OUTP OUTN VCM VBN VBNC VBP VBPC
+     PHI1 PHI1B PHI2 PHI2B ota2

.ends integrator2
