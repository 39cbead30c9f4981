* ======================================================================
* model_ota_dc.sp      OTA gain and input over the output swing
* ======================================================================
* The model's characterisation fills in @OTA@, @SPAN@, @STEP@ and @DRIVE@.
* A servo holds the differential output at the level of VOD, which a DC
* sweep moves from zero to each end in turn, so that every point starts
* from its neighbour's solution. The gain is the slope of output over
* input. The sweep runs on into saturation, where the servo's drive
* levels off at @DRIVE@ so that the input pair stays near balance and
* the output comes to rest at the OTA's own limit. A hundredth of the
* servo's output passes beyond the level, since a drive that stops
* dead leaves the solver without a slope there.

.param vcmv = 1.5

VDD   VDD    0      {vdd}
VCM   VCM    0      {vcmv}
IREF  VDD    IBIAS  10u
RREF  VDD    IBIAS  10meg
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias

* clocks held in phase 2
VP1   P1S    0      0
VP1B  P1BS   0      {vdd}
VP2   P2S    0      {vdd}
VP2B  P2BS   0      0
RP1   P1S    PHI1   1k
RP1B  P1BS   PHI1B  1k
RP2   P2S    PHI2   1k
RP2B  P2BS   PHI2B  1k

XDUT  VDD 0 INP INN OUTP OUTN VCM VBN VBNC VBP VBPC PHI1 PHI1B PHI2 PHI2B @OTA@
XLP   OUTP   0      cap_cmim w=18.2u l=18.2u
XLN   OUTN   0      cap_cmim w=18.2u l=18.2u

VOD   TARGET 0      0
ESERV SERV   0      VOL='-10*(V(OUTP,OUTN)-V(TARGET))'
.param drive = @DRIVE@
EINP  INP    0      VOL='vcmv+(drive*tanh(V(SERV)/drive)+0.01*V(SERV))/2'
EINN  INN    0      VOL='vcmv-(drive*tanh(V(SERV)/drive)+0.01*V(SERV))/2'

* The CMFB node has no DC path with the clocks stopped.
ECMS  CMS    0      VOL='V(VBN)+1000*(0.5*(V(OUTP)+V(OUTN))-vcmv)'
RCMS  CMS    XDUT.CMC 1e9

.nodeset v(outp)={vcmv} v(outn)={vcmv} v(xdut.cmc)=0.9

* The input is a few microvolts, so the solution is held tighter than
* the sign-off options.
.option sparse reltol=1e-6 vntol=1e-9

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VOD 0 @SPAN@ @STEP@
let output = v(outp)-v(outn)
let needed = v(inp)-v(inn)
wrdata @OTA@_rise.txt output needed
dc VOD 0 -@SPAN@ -@STEP@
let output = v(outp)-v(outn)
let needed = v(inp)-v(inn)
wrdata @OTA@_fall.txt output needed
.endc
.end
