OTA A DC gain, transconductance and noise at a held differential output
* ==========================================================================
* ota1_dc.sp          OTA A gain, gm and noise at output vod
* ==========================================================================

.param vod  = 0
.param vcmv = 1.5

* ---- supplies and bias -------------------------------------------------------
VDD   VDD    0      {vdd}
VDDA  VDDA   0      {vdd}
VCM   VCM    0      {vcmv}
IREF  VDD    IBIAS  10u
RREF  VDD    IBIAS  10meg
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias

* Where bias is no cell of the configuration (OTA A's own), this copy of
* the mirror's schematic is simulated. Elsewhere the listed cell replaces it.
.include "$ROOT/spice/bias.spice"

* ---- clocks held in phase 2 ------------------------------------------------------
VP1   P1S    0      0
VP1B  P1BS   0      {vdd}
VP2   P2S    0      {vdd}
VP2B  P2BS   0      0
RP1   P1S    PHI1   1k
RP1B  P1BS   PHI1B  1k
RP2   P2S    PHI2   1k
RP2B  P2BS   PHI2B  1k

* ---- device under test, output held at vod --------------------------------------
XDUT  VDDA 0 INP INN OUTP OUTN VCM VBN VBNC VBP VBPC PHI1 PHI1B PHI2 PHI2B ota1
XLP   OUTP   0      cap_cmim w=18.2u l=18.2u
XLN   OUTN   0      cap_cmim w=18.2u l=18.2u

* The differential servo has a 1e9 s lowpass, so its loop is open at every AC point.
ESERV SERR   0      VOL='-10*(V(OUTP,OUTN)-{vod})'
RSERV SERR   SERV   1
CSERV SERV   0      1e9
EINP  INPX   0      VOL='{vcmv}+V(SERV)/2'
EINN  INN    0      VOL='{vcmv}-V(SERV)/2'
VTEST INP    INPX   DC 0 AC 1

* The SC CMFB node has no DC path with the clocks stopped. A bench servo sets it
* to the level that puts the output common mode at VCM, through 1 GOhm.
ECMS  CMS    0      VOL='V(VBN)+1000*(0.5*(V(OUTP)+V(OUTN))-{vcmv})'
RCMS  CMS    XDUT.CMC 1e9

* ---- second copy with shorted outputs for gm -------------------------------------
XGM   VDD 0 GINP GINN GOUTP GOUTN VCM VBN VBNC VBP VBPC PHI1 PHI1B PHI2 PHI2B ota1
VGOP  GOUTP  0      {vcmv}
VGON  GOUTN  0      {vcmv}
VGIP  GINP   0      DC {vcmv} AC 0.5
VGIN  GINN   0      DC {vcmv} AC -0.5
BGCM  GCMS   0      V='V(VBN)+1e5*(I(VGOP)+I(VGON))'
RGCM  GCMS   XGM.CMC 1e9

.nodeset v(outp)={vcmv} v(outn)={vcmv} v(serv)=0 v(xdut.cmc)=0.9 v(xgm.cmc)=0.9

* KLU returns wrong noise, so the sparse solver is forced here.
.options sparse

.control
set noaskquit

* operating point
op
let current_ua = -i(vdda)*1e6
echo "current_ua = $&current_ua"
let offset_mv = (v(inp)-v(inn))*1e3
echo "offset_mv = $&offset_mv"
print v(outp) v(outn) v(xdut.cmc) v(xdut.tail) v(xdut.foldp) v(xdut.sinkp) v(vbn)

* gain at 1 Hz, servo open
ac dec 5 1 1e3
let gain = (v(outp)-v(outn))/(v(inp)-v(inpx))
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
let gm_ms = abs(i(vgop)[0]-i(vgon)[0])*1e3
echo "gm_ms = $&gm_ms"

* Input-referred noise is an estimate from the small-signal .noise run, flicker included.
* The 100 Hz and 10 kHz points show the 1/f slope.
noise v(outp,outn) vtest dec 1 100 1e4
setplot noise1
let noise_nv_100 = inoise_spectrum[0]*1e9
let noise_nv_1k  = inoise_spectrum[1]*1e9
let noise_nv_10k = inoise_spectrum[2]*1e9
echo "noise_nv_100 = $&noise_nv_100"
echo "noise_nv_1k = $&noise_nv_1k"
echo "noise_nv_10k = $&noise_nv_10k"
.endc
.end
