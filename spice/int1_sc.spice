* ======================================================================
* int1_sc.spice        First integrator switches and capacitors
* ======================================================================
* Units of 1 pF (25.77 um square cap_cmim) build Cs, Cd and Ci, so a later
* gain range can switch every first-integrator capacitor.
* Transmission gates of nmos 3.5u/0.5u and pmos 7u/0.5u, about 0.7 kOhm at
* mid-rail at typical. Every switch gate swings the whole supply.

.subckt int1_sc VDD VSS INP INN VREFP VREFN VCM SUMP SUMN OUTP OUTN TOPP TOPN
+ PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB DP DPB DN DNB

* ----------------------------------------------------------------------
* Input branch, Cs = 2 pF a side
* ----------------------------------------------------------------------

* bottom plates sample the bridge on phi1d
XMIN1P  INP   PHI1D  CSBP  VSS  sg13_hv_nmos w=3.5u l=0.5u      $ TG nmos, about 0.7 kOhm with its pmos at mid-rail; 0.5u for the whole supply, widened for settling at ss_hot
XMIP1P  INP   PHI1DB CSBP  VDD  sg13_hv_pmos w=7u l=0.5u      $ twice the nmos width for a flat TG resistance
XMIN1N  INN   PHI1D  CSBN  VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMIP1N  INN   PHI1DB CSBN  VDD  sg13_hv_pmos w=7u l=0.5u      $ same

* top plates to VCM on phi1
XMIN2P  CSTP  PHI1   VCM   VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMIP2P  CSTP  PHI1B  VCM   VDD  sg13_hv_pmos w=7u l=0.5u      $ same
XMIN2N  CSTN  PHI1   VCM   VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMIP2N  CSTN  PHI1B  VCM   VDD  sg13_hv_pmos w=7u l=0.5u      $ same

* bottom plates shorted on phi2d, so the input common mode cancels
XMIN3   CSBP  PHI2D  CSBN  VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMIP3   CSBP  PHI2DB CSBN  VDD  sg13_hv_pmos w=7u l=0.5u      $ same

* top plates onto the summing nodes on phi2
XMIN4P  CSTP  PHI2   SUMP  VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMIP4P  CSTP  PHI2B  SUMP  VDD  sg13_hv_pmos w=7u l=0.5u      $ same
XMIN4N  CSTN  PHI2   SUMN  VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMIP4N  CSTN  PHI2B  SUMN  VDD  sg13_hv_pmos w=7u l=0.5u      $ same

XCSP1   CSTP CSBP cap_cmim w=25.77u l=25.77u                  $ 1 pF unit, every integrator capacitor from one unit
XCSP2   CSTP CSBP cap_cmim w=25.77u l=25.77u                  $ same
XCSN1   CSTN CSBN cap_cmim w=25.77u l=25.77u                  $ same
XCSN2   CSTN CSBN cap_cmim w=25.77u l=25.77u                  $ same

* ----------------------------------------------------------------------
* DAC branch, Cd = 2 pF a side
* ----------------------------------------------------------------------

* bottom plates to VCM on phi1d, which restores the summing-node common
* mode every cycle (the plates would otherwise float at any level)
XMDN1P  CDBP  PHI1D  VCM   VSS  sg13_hv_nmos w=3.5u l=0.5u      $ TG nmos, about 0.7 kOhm with its pmos at mid-rail; 0.5u for the whole supply, widened for settling at ss_hot
XMDP1P  CDBP  PHI1DB VCM   VDD  sg13_hv_pmos w=7u l=0.5u      $ twice the nmos width for a flat TG resistance
XMDN1N  CDBN  PHI1D  VCM   VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMDP1N  CDBN  PHI1DB VCM   VDD  sg13_hv_pmos w=7u l=0.5u      $ same

* top plates to VCM on phi1, shared with the offset array
XMDN2P  TOPP  PHI1   VCM   VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMDP2P  TOPP  PHI1B  VCM   VDD  sg13_hv_pmos w=7u l=0.5u      $ same
XMDN2N  TOPN  PHI1   VCM   VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMDP2N  TOPN  PHI1B  VCM   VDD  sg13_hv_pmos w=7u l=0.5u      $ same

* reference on phi2d, D = 1 puts VREFP on the P side
XMDN3P  CDBP  DP     VREFP VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMDP3P  CDBP  DPB    VREFP VDD  sg13_hv_pmos w=7u l=0.5u      $ same
XMDN4P  CDBP  DN     VREFN VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMDP4P  CDBP  DNB    VREFN VDD  sg13_hv_pmos w=7u l=0.5u      $ same
XMDN3N  CDBN  DP     VREFN VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMDP3N  CDBN  DPB    VREFN VDD  sg13_hv_pmos w=7u l=0.5u      $ same
XMDN4N  CDBN  DN     VREFP VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMDP4N  CDBN  DNB    VREFP VDD  sg13_hv_pmos w=7u l=0.5u      $ same

* top plates onto the summing nodes on phi2
XMDN5P  TOPP  PHI2   SUMP  VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMDP5P  TOPP  PHI2B  SUMP  VDD  sg13_hv_pmos w=7u l=0.5u      $ same
XMDN5N  TOPN  PHI2   SUMN  VSS  sg13_hv_nmos w=3.5u l=0.5u      $ same
XMDP5N  TOPN  PHI2B  SUMN  VDD  sg13_hv_pmos w=7u l=0.5u      $ same

XCDP1   TOPP CDBP cap_cmim w=25.77u l=25.77u                  $ 1 pF unit, every integrator capacitor from one unit
XCDP2   TOPP CDBP cap_cmim w=25.77u l=25.77u                  $ same
XCDN1   TOPN CDBN cap_cmim w=25.77u l=25.77u                  $ same
XCDN2   TOPN CDBN cap_cmim w=25.77u l=25.77u                  $ same

* ----------------------------------------------------------------------
* Integration capacitors, Ci = 8 pF a side
* ----------------------------------------------------------------------

XCIP1   SUMP OUTP cap_cmim w=25.77u l=25.77u                  $ 1 pF unit, every integrator capacitor from one unit
XCIP2   SUMP OUTP cap_cmim w=25.77u l=25.77u                  $ same
XCIP3   SUMP OUTP cap_cmim w=25.77u l=25.77u                  $ same
XCIP4   SUMP OUTP cap_cmim w=25.77u l=25.77u                  $ same
XCIP5   SUMP OUTP cap_cmim w=25.77u l=25.77u                  $ same
XCIP6   SUMP OUTP cap_cmim w=25.77u l=25.77u                  $ same
XCIP7   SUMP OUTP cap_cmim w=25.77u l=25.77u                  $ same
XCIP8   SUMP OUTP cap_cmim w=25.77u l=25.77u                  $ same
XCIN1   SUMN OUTN cap_cmim w=25.77u l=25.77u                  $ same
XCIN2   SUMN OUTN cap_cmim w=25.77u l=25.77u                  $ same
XCIN3   SUMN OUTN cap_cmim w=25.77u l=25.77u                  $ same
XCIN4   SUMN OUTN cap_cmim w=25.77u l=25.77u                  $ same
XCIN5   SUMN OUTN cap_cmim w=25.77u l=25.77u                  $ same
XCIN6   SUMN OUTN cap_cmim w=25.77u l=25.77u                  $ same
XCIN7   SUMN OUTN cap_cmim w=25.77u l=25.77u                  $ same
XCIN8   SUMN OUTN cap_cmim w=25.77u l=25.77u                  $ same

.ends int1_sc
