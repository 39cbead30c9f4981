* ======================================================================
* integrator1.spice    First integrator with OTA A and offset array
* ======================================================================
* The P-side summing node feeds OTA A's inverting input, with Ci from it
* to OUTP, so OUTP rises with INP and falls with D.

.subckt integrator1 VDD VSS INP INN VREFP VREFN VCM OUTP OUTN
+ VBN VBNC VBP VBPC EN ENB C3 C3B C2 C2B C1 C1B C0 C0B
+ PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB DP DPB DN DNB

XSC   VDD VSS INP INN VREFP VREFN VCM SUMP SUMN OUTP OUTN TOPP TOPN
+     PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB DP DPB DN DNB int1_sc

XOTA  VDD VSS SUMN SUMP OUTP OUTN VCM VBN VBNC VBP VBPC
+     PHI1 PHI1B PHI2 PHI2B ota1

XARR  VDD VSS VREFP VREFN VCM TOPP TOPN EN ENB C3 C3B C2 C2B C1 C1B C0 C0B
+     PHI1D PHI1DB PHI2D PHI2DB ofs_array

.ends integrator1
