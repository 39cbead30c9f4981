* ======================================================================
* int1_sc.spice        First integrator switches and capacitors
* ======================================================================
* Units of 1 pF (25.77 um square cap_cmim) build Cs, Cd and Ci, so a later
* gain range can switch every first-integrator capacitor.
* Transmission gates: nmos 3u/0.45u with pmos 6u/0.4u give about 0.95 kOhm
* at mid-rail, slow and cold.

.subckt int1_sc VDD VSS INP INN VREFP VREFN VCM SUMP SUMN OUTP OUTN TOPP TOPN
+ PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB DP DPB DN DNB

* ----------------------------------------------------------------------
* Input branch, Cs = 2 pF a side
* ----------------------------------------------------------------------

* bottom plates sample the bridge on phi1d
XMIN1P  INP   PHI1D  CSBP  VSS  sg13_hv_nmos w=3u l=0.45u
XMIP1P  INP   PHI1DB CSBP  VDD  sg13_hv_pmos w=6u l=0.4u
XMIN1N  INN   PHI1D  CSBN  VSS  sg13_hv_nmos w=3u l=0.45u
XMIP1N  INN   PHI1DB CSBN  VDD  sg13_hv_pmos w=6u l=0.4u

* top plates to VCM on phi1
XMIN2P  CSTP  PHI1   VCM   VSS  sg13_hv_nmos w=3u l=0.45u
XMIP2P  CSTP  PHI1B  VCM   VDD  sg13_hv_pmos w=6u l=0.4u
XMIN2N  CSTN  PHI1   VCM   VSS  sg13_hv_nmos w=3u l=0.45u
XMIP2N  CSTN  PHI1B  VCM   VDD  sg13_hv_pmos w=6u l=0.4u

* bottom plates shorted on phi2d, so the input common mode cancels
XMIN3   CSBP  PHI2D  CSBN  VSS  sg13_hv_nmos w=3u l=0.45u
XMIP3   CSBP  PHI2DB CSBN  VDD  sg13_hv_pmos w=6u l=0.4u

* top plates onto the summing nodes on phi2
XMIN4P  CSTP  PHI2   SUMP  VSS  sg13_hv_nmos w=3u l=0.45u
XMIP4P  CSTP  PHI2B  SUMP  VDD  sg13_hv_pmos w=6u l=0.4u
XMIN4N  CSTN  PHI2   SUMN  VSS  sg13_hv_nmos w=3u l=0.45u
XMIP4N  CSTN  PHI2B  SUMN  VDD  sg13_hv_pmos w=6u l=0.4u

XCSP1   CSTP CSBP cap_cmim w=25.77u l=25.77u
XCSP2   CSTP CSBP cap_cmim w=25.77u l=25.77u
XCSN1   CSTN CSBN cap_cmim w=25.77u l=25.77u
XCSN2   CSTN CSBN cap_cmim w=25.77u l=25.77u

* ----------------------------------------------------------------------
* DAC branch, Cd = 2 pF a side
* ----------------------------------------------------------------------

* bottom plates to VCM on phi1d, which restores the summing-node common
* mode every cycle (the plates would otherwise float at any level)
XMDN1P  CDBP  PHI1D  VCM   VSS  sg13_hv_nmos w=3u l=0.45u
XMDP1P  CDBP  PHI1DB VCM   VDD  sg13_hv_pmos w=6u l=0.4u
XMDN1N  CDBN  PHI1D  VCM   VSS  sg13_hv_nmos w=3u l=0.45u
XMDP1N  CDBN  PHI1DB VCM   VDD  sg13_hv_pmos w=6u l=0.4u

* top plates to VCM on phi1, shared with the offset array
XMDN2P  TOPP  PHI1   VCM   VSS  sg13_hv_nmos w=3u l=0.45u
XMDP2P  TOPP  PHI1B  VCM   VDD  sg13_hv_pmos w=6u l=0.4u
XMDN2N  TOPN  PHI1   VCM   VSS  sg13_hv_nmos w=3u l=0.45u
XMDP2N  TOPN  PHI1B  VCM   VDD  sg13_hv_pmos w=6u l=0.4u

* reference on phi2d, D = 1 puts VREFP on the P side
XMDN3P  CDBP  DP     VREFP VSS  sg13_hv_nmos w=3u l=0.45u
XMDP3P  CDBP  DPB    VREFP VDD  sg13_hv_pmos w=6u l=0.4u
XMDN4P  CDBP  DN     VREFN VSS  sg13_hv_nmos w=3u l=0.45u
XMDP4P  CDBP  DNB    VREFN VDD  sg13_hv_pmos w=6u l=0.4u
XMDN3N  CDBN  DP     VREFN VSS  sg13_hv_nmos w=3u l=0.45u
XMDP3N  CDBN  DPB    VREFN VDD  sg13_hv_pmos w=6u l=0.4u
XMDN4N  CDBN  DN     VREFP VSS  sg13_hv_nmos w=3u l=0.45u
XMDP4N  CDBN  DNB    VREFP VDD  sg13_hv_pmos w=6u l=0.4u

* top plates onto the summing nodes on phi2
XMDN5P  TOPP  PHI2   SUMP  VSS  sg13_hv_nmos w=3u l=0.45u
XMDP5P  TOPP  PHI2B  SUMP  VDD  sg13_hv_pmos w=6u l=0.4u
XMDN5N  TOPN  PHI2   SUMN  VSS  sg13_hv_nmos w=3u l=0.45u
XMDP5N  TOPN  PHI2B  SUMN  VDD  sg13_hv_pmos w=6u l=0.4u

XCDP1   TOPP CDBP cap_cmim w=25.77u l=25.77u
XCDP2   TOPP CDBP cap_cmim w=25.77u l=25.77u
XCDN1   TOPN CDBN cap_cmim w=25.77u l=25.77u
XCDN2   TOPN CDBN cap_cmim w=25.77u l=25.77u

* ----------------------------------------------------------------------
* Integration capacitors, Ci = 8 pF a side
* ----------------------------------------------------------------------

XCIP1   SUMP OUTP cap_cmim w=25.77u l=25.77u
XCIP2   SUMP OUTP cap_cmim w=25.77u l=25.77u
XCIP3   SUMP OUTP cap_cmim w=25.77u l=25.77u
XCIP4   SUMP OUTP cap_cmim w=25.77u l=25.77u
XCIP5   SUMP OUTP cap_cmim w=25.77u l=25.77u
XCIP6   SUMP OUTP cap_cmim w=25.77u l=25.77u
XCIP7   SUMP OUTP cap_cmim w=25.77u l=25.77u
XCIP8   SUMP OUTP cap_cmim w=25.77u l=25.77u
XCIN1   SUMN OUTN cap_cmim w=25.77u l=25.77u
XCIN2   SUMN OUTN cap_cmim w=25.77u l=25.77u
XCIN3   SUMN OUTN cap_cmim w=25.77u l=25.77u
XCIN4   SUMN OUTN cap_cmim w=25.77u l=25.77u
XCIN5   SUMN OUTN cap_cmim w=25.77u l=25.77u
XCIN6   SUMN OUTN cap_cmim w=25.77u l=25.77u
XCIN7   SUMN OUTN cap_cmim w=25.77u l=25.77u
XCIN8   SUMN OUTN cap_cmim w=25.77u l=25.77u

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------

* bottom plates carry the MIM's own plate-to-substrate capacitance too
XWCSBP  CSBP VSS cparasitic c=40f
XWCSBN  CSBN VSS cparasitic c=40f
XWCDBP  CDBP VSS cparasitic c=40f
XWCDBN  CDBN VSS cparasitic c=40f
XWCSTP  CSTP VSS cparasitic c=15f
XWCSTN  CSTN VSS cparasitic c=15f
XWTOPP  TOPP VSS cparasitic c=20f
XWTOPN  TOPN VSS cparasitic c=20f
XWSUMP  SUMP VSS cparasitic c=30f
XWSUMN  SUMN VSS cparasitic c=30f
XWOUTP  OUTP VSS cparasitic c=60f
XWOUTN  OUTN VSS cparasitic c=60f

.ends int1_sc
