* ======================================================================
* int2_sc.spice        Second integrator switches and capacitors
* ======================================================================
* Units of 0.25 pF (12.86 um square cap_cmim): Cs2 = 2, Cd2 = 1, Ci2 = 4.
* Switching as in the first integrator. Gates of nmos 1.5u/0.5u with
* pmos 3u/0.5u give about 2 kOhm, a 1 ns time constant on Cs2.

.subckt int2_sc VDD VSS INP INN VREFP VREFN VCM SUMP SUMN OUTP OUTN
+ PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB DP DPB DN DNB

* ----------------------------------------------------------------------
* Input branch, Cs2 = 0.5 pF a side
* ----------------------------------------------------------------------

* bottom plates sample the first integrator on phi1d
XMIN1P  INP   PHI1D  CSBP  VSS  sg13_hv_nmos w=1.5u l=0.5u    $ TG nmos, about 2 kOhm with its pmos, 1 ns on Cs2; 0.5u for the whole supply
XMIP1P  INP   PHI1DB CSBP  VDD  sg13_hv_pmos w=3u   l=0.5u    $ twice the nmos width for a flat TG resistance
XMIN1N  INN   PHI1D  CSBN  VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMIP1N  INN   PHI1DB CSBN  VDD  sg13_hv_pmos w=3u   l=0.5u    $ same

* top plates to VCM on phi1
XMIN2P  CSTP  PHI1   VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMIP2P  CSTP  PHI1B  VCM   VDD  sg13_hv_pmos w=3u   l=0.5u    $ same
XMIN2N  CSTN  PHI1   VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMIP2N  CSTN  PHI1B  VCM   VDD  sg13_hv_pmos w=3u   l=0.5u    $ same

* bottom plates shorted on phi2d
XMIN3   CSBP  PHI2D  CSBN  VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMIP3   CSBP  PHI2DB CSBN  VDD  sg13_hv_pmos w=3u   l=0.5u    $ same

* top plates onto the summing nodes on phi2
XMIN4P  CSTP  PHI2   SUMP  VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMIP4P  CSTP  PHI2B  SUMP  VDD  sg13_hv_pmos w=3u   l=0.5u    $ same
XMIN4N  CSTN  PHI2   SUMN  VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMIP4N  CSTN  PHI2B  SUMN  VDD  sg13_hv_pmos w=3u   l=0.5u    $ same

XCSP1   CSTP CSBP cap_cmim w=12.86u l=12.86u                  $ 0.25 pF unit, every capacitor from one unit
XCSP2   CSTP CSBP cap_cmim w=12.86u l=12.86u                  $ same
XCSN1   CSTN CSBN cap_cmim w=12.86u l=12.86u                  $ same
XCSN2   CSTN CSBN cap_cmim w=12.86u l=12.86u                  $ same

* ----------------------------------------------------------------------
* DAC branch, Cd2 = 0.25 pF a side
* ----------------------------------------------------------------------

* bottom plates to VCM on phi1d to hold the summing-node common mode
XMDN1P  CDBP  PHI1D  VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u    $ TG nmos, about 2 kOhm with its pmos, 1 ns on Cs2; 0.5u for the whole supply
XMDP1P  CDBP  PHI1DB VCM   VDD  sg13_hv_pmos w=3u   l=0.5u    $ twice the nmos width for a flat TG resistance
XMDN1N  CDBN  PHI1D  VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMDP1N  CDBN  PHI1DB VCM   VDD  sg13_hv_pmos w=3u   l=0.5u    $ same

XMDN2P  CDTP  PHI1   VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMDP2P  CDTP  PHI1B  VCM   VDD  sg13_hv_pmos w=3u   l=0.5u    $ same
XMDN2N  CDTN  PHI1   VCM   VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMDP2N  CDTN  PHI1B  VCM   VDD  sg13_hv_pmos w=3u   l=0.5u    $ same

* reference on phi2d, D = 1 puts VREFP on the P side
XMDN3P  CDBP  DP     VREFP VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMDP3P  CDBP  DPB    VREFP VDD  sg13_hv_pmos w=3u   l=0.5u    $ same
XMDN4P  CDBP  DN     VREFN VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMDP4P  CDBP  DNB    VREFN VDD  sg13_hv_pmos w=3u   l=0.5u    $ same
XMDN3N  CDBN  DP     VREFN VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMDP3N  CDBN  DPB    VREFN VDD  sg13_hv_pmos w=3u   l=0.5u    $ same
XMDN4N  CDBN  DN     VREFP VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMDP4N  CDBN  DNB    VREFP VDD  sg13_hv_pmos w=3u   l=0.5u    $ same

XMDN5P  CDTP  PHI2   SUMP  VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMDP5P  CDTP  PHI2B  SUMP  VDD  sg13_hv_pmos w=3u   l=0.5u    $ same
XMDN5N  CDTN  PHI2   SUMN  VSS  sg13_hv_nmos w=1.5u l=0.5u    $ same
XMDP5N  CDTN  PHI2B  SUMN  VDD  sg13_hv_pmos w=3u   l=0.5u    $ same

XCDP1   CDTP CDBP cap_cmim w=12.86u l=12.86u                  $ 0.25 pF unit, every capacitor from one unit
XCDN1   CDTN CDBN cap_cmim w=12.86u l=12.86u                  $ same

* ----------------------------------------------------------------------
* Integration capacitors, Ci2 = 1 pF a side
* ----------------------------------------------------------------------

XCIP1   SUMP OUTP cap_cmim w=12.86u l=12.86u                  $ 0.25 pF unit, every capacitor from one unit
XCIP2   SUMP OUTP cap_cmim w=12.86u l=12.86u                  $ same
XCIP3   SUMP OUTP cap_cmim w=12.86u l=12.86u                  $ same
XCIP4   SUMP OUTP cap_cmim w=12.86u l=12.86u                  $ same
XCIN1   SUMN OUTN cap_cmim w=12.86u l=12.86u                  $ same
XCIN2   SUMN OUTN cap_cmim w=12.86u l=12.86u                  $ same
XCIN3   SUMN OUTN cap_cmim w=12.86u l=12.86u                  $ same
XCIN4   SUMN OUTN cap_cmim w=12.86u l=12.86u                  $ same

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------

XWCSBP  CSBP VSS cparasitic c=15f
XWCSBN  CSBN VSS cparasitic c=15f
XWCDBP  CDBP VSS cparasitic c=10f
XWCDBN  CDBN VSS cparasitic c=10f
XWSUMP  SUMP VSS cparasitic c=15f
XWSUMN  SUMN VSS cparasitic c=15f
XWOUTP  OUTP VSS cparasitic c=30f
XWOUTN  OUTN VSS cparasitic c=30f

.ends int2_sc
