* ======================================================================
* modulator.spice      Second-order bridge modulator, top level
* ======================================================================

.subckt modulator VDD VSS VDDL INP INN VREFP VCM VREFN IBIAS CLK RST_N
+ OFS_EN OFS_CODE3 OFS_CODE2 OFS_CODE1 OFS_CODE0 DOUT

* ----------------------------------------------------------------------
* Logic inputs to the analog supply
* ----------------------------------------------------------------------

XLSCLK  VDDL VDD VSS CLK       CLKH  CLKHB  ls_up
XLSRST  VDDL VDD VSS RST_N     RSTH  RSTHB  ls_up
XLSEN   VDDL VDD VSS OFS_EN    EN    ENB    ls_up
XLSC3   VDDL VDD VSS OFS_CODE3 C3    C3B    ls_up
XLSC2   VDDL VDD VSS OFS_CODE2 C2    C2B    ls_up
XLSC1   VDDL VDD VSS OFS_CODE1 C1    C1B    ls_up
XLSC0   VDDL VDD VSS OFS_CODE0 C0    C0B    ls_up

* ----------------------------------------------------------------------
* Clocks and bias
* ----------------------------------------------------------------------

XCLK    VDD VSS CLKH PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB
+       STRB STRBB clockgen
XBIAS   VDD VSS IBIAS VBN VBNC VBP VBPC bias

* ----------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------

XINT1   VDD VSS INP INN VREFP VREFN VCM X1P X1N VBN VBNC VBP VBPC
+       EN ENB C3 C3B C2 C2B C1 C1B C0 C0B
+       PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB DP DPB DN DNB
+       integrator1
XINT2   VDD VSS X1P X1N VREFP VREFN VCM X2P X2N VBN VBNC VBP VBPC
+       PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB DP DPB DN DNB
+       integrator2

* ----------------------------------------------------------------------
* Quantizer, feedback and output
* ----------------------------------------------------------------------

XCMP    VDD VSS X2P X2N STRB STRBB RSTH VBN D DB comparator
XDAC    VDD VSS D DB PHI2D DP DPB DN DNB dac_ctrl
XLSD    VDD VDDL VSS D DOUT ls_down

XWX2P   X2P VSS cparasitic c=20f
XWX2N   X2N VSS cparasitic c=20f
XWD     D   VSS cparasitic c=15f
XWDB    DB  VSS cparasitic c=15f

.ends modulator
