OTA A differential and common-mode loop gain with the first integrator load
* ==========================================================================
* ota1_loop.sp        OTA A loop gain in both clock phases
* ==========================================================================

.param vcmv = 1.5
.param rsw  = 1k

* ---- capacitor units ---------------------------------------------------------
.subckt cap8p A B
XC1 A B cap_cmim w=29.8u l=29.8u
XC2 A B cap_cmim w=29.8u l=29.8u
XC3 A B cap_cmim w=29.8u l=29.8u
XC4 A B cap_cmim w=29.8u l=29.8u
XC5 A B cap_cmim w=29.8u l=29.8u
XC6 A B cap_cmim w=29.8u l=29.8u
.ends cap8p

.subckt cap2p A B
XC1 A B cap_cmim w=25.8u l=25.8u
XC2 A B cap_cmim w=25.8u l=25.8u
.ends cap2p

* ---- supplies and bias ---------------------------------------------------------
VDD   VDD    0      {vdd}
VCM   VCM    0      {vcmv}
VRP   VREFP  0      2.0
VRN   VREFN  0      1.0
IREF  VDD    IBIAS  10u
RREF  VDD    IBIAS  10meg
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias

* ---- phase 1 copy: Ci against the OTA input, Cs2 sampling the output ---------------
VA1   A1S    0      {vdd}
VA1B  A1BS   0      0
VA2   A2S    0      0
VA2B  A2BS   0      {vdd}
RA1   A1S    AP1    1k
RA1B  A1BS   AP1B   1k
RA2   A2S    AP2    1k
RA2B  A2BS   AP2B   1k
XA    VDD 0 AINP AINN AOUTP AOUTN VCM VBN VBNC VBP VBPC AP1 AP1B AP2 AP2B ota1

XACIP ASUMP  AOUTP  cap8p
XACIN ASUMN  AOUTN  cap8p
XAWP  ASUMP  0      cparasitic c=20f
XAWN  ASUMN  0      cparasitic c=20f
RAQP  AOUTP  AQP    {rsw}
RAQN  AOUTN  AQN    {rsw}
XAQP  AQP    AQTP   cap_cmim w=18.2u l=18.2u
XAQN  AQN    AQTN   cap_cmim w=18.2u l=18.2u
RATP  AQTP   VCM    {rsw}
RATN  AQTN   VCM    {rsw}

* ---- phase 2 copy: Ci with Cs, Cd and the offset array on the summing node -------------
VB1   B1S    0      0
VB1B  B1BS   0      {vdd}
VB2   B2S    0      {vdd}
VB2B  B2BS   0      0
RB1   B1S    BP1    1k
RB1B  B1BS   BP1B   1k
RB2   B2S    BP2    1k
RB2B  B2BS   BP2B   1k
XB    VDD 0 BINP BINN BOUTP BOUTN VCM VBN VBNC VBP VBPC BP1 BP1B BP2 BP2B ota1

XBCIP BSUMP  BOUTP  cap8p
XBCIN BSUMN  BOUTN  cap8p
XBWP  BSUMP  0      cparasitic c=20f
XBWN  BSUMN  0      cparasitic c=20f
* input branch, bottom plates shorted across the sides
RBSP  BSUMP  BSTP   {rsw}
RBSN  BSUMN  BSTN   {rsw}
XBSP  BSTP   BSBP   cap2p
XBSN  BSTN   BSBN   cap2p
RBSS  BSBP   BSBN   {rsw}
* DAC branch on the references, offset array sharing its top switch
RBDP  BSUMP  BDTP   {rsw}
RBDN  BSUMN  BDTN   {rsw}
XBDP  BDTP   BDBP   cap2p
XBDN  BDTN   BDBN   cap2p
RBRP  BDBP   VREFP  {rsw}
RBRN  BDBN   VREFN  {rsw}
XBAP  BDTP   BABP   cap_cmim w=23.1u l=23.1u
XBAN  BDTN   BABN   cap_cmim w=23.1u l=23.1u
RBAS  BABP   BABN   {rsw}
* Shorted bottom plates float in common mode; 1 TOhm gives them a DC level only.
RBF1  BSBP   VCM    1e12
RBF2  BSBN   VCM    1e12
RBF3  BABP   VCM    1e12
RBF4  BABN   VCM    1e12

* ---- DC operating point -------------------------------------------------------------
* The summing nodes see only capacitors, so 1 GOhm from each output closes the loop
* at DC alone. The CMFB node is floating with the clocks stopped, so a bench servo
* drives it through 1 GOhm to the level that puts the output common mode at VCM.
RADP  AOUTP  ASUMP  1e9
RADN  AOUTN  ASUMN  1e9
RBDP1 BOUTP  BSUMP  1e9
RBDN1 BOUTN  BSUMN  1e9
EACM  ACMS   0      VOL='V(VBN)+1000*(0.5*(V(AOUTP)+V(AOUTN))-{vcmv})'
EBCM  BCMS   0      VOL='V(VBN)+1000*(0.5*(V(BOUTP)+V(BOUTN))-{vcmv})'
RACM  ACMS   XA.CMC 1e9
RBCM  BCMS   XB.CMC 1e9
* holding capacitors, set to 1 F in the open common-mode run
CAH   XA.CMC 0      1e-18
CBH   XB.CMC 0      1e-18

* ---- loop breaks at the OTA inputs ------------------------------------------------------
* Middlebrook double injection: V sources in series, I sources into the OTA side.
VAZP  AINN   ASUMP  DC 0 AC 0
VAZN  AINP   ASUMN  DC 0 AC 0
IAZP  0      AINN   DC 0 AC 0
IAZN  0      AINP   DC 0 AC 0
VBZP  BINN   BSUMP  DC 0 AC 0
VBZN  BINP   BSUMN  DC 0 AC 0
IBZP  0      BINN   DC 0 AC 0
IBZN  0      BINP   DC 0 AC 0
* common-mode test currents into the outputs
IACP  0      AOUTP  DC 0 AC 0
IACN  0      AOUTN  DC 0 AC 0
IBCP  0      BOUTP  DC 0 AC 0
IBCN  0      BOUTN  DC 0 AC 0

* starting point for the operating point
.nodeset v(aoutp)={vcmv} v(aoutn)={vcmv} v(asump)={vcmv} v(asumn)={vcmv} v(xa.cmc)=0.9
.nodeset v(boutp)={vcmv} v(boutn)={vcmv} v(bsump)={vcmv} v(bsumn)={vcmv} v(xb.cmc)=0.9

.control
set noaskquit
op
print v(aoutp) v(aoutn) v(asump) v(xa.cmc) v(boutp) v(boutn) v(bsump) v(xb.cmc) v(vbn)

* differential voltage injection
alter @vazp[acmag] = 0.5
alter @vazn[acmag] = -0.5
alter @vbzp[acmag] = 0.5
alter @vbzn[acmag] = -0.5
ac dec 20 1e4 2e9
alter @vazp[acmag] = 0
alter @vazn[acmag] = 0
alter @vbzp[acmag] = 0
alter @vbzn[acmag] = 0

* differential current injection
alter @iazp[acmag] = 0.5
alter @iazn[acmag] = -0.5
alter @ibzp[acmag] = 0.5
alter @ibzn[acmag] = -0.5
ac dec 20 1e4 2e9
alter @iazp[acmag] = 0
alter @iazn[acmag] = 0
alter @ibzp[acmag] = 0
alter @ibzn[acmag] = 0

* common-mode output impedance, CMFB working
alter @iacp[acmag] = 1
alter @iacn[acmag] = 1
alter @ibcp[acmag] = 1
alter @ibcn[acmag] = 1
ac dec 20 1e4 2e9

* common-mode output impedance, CMFB node held
alter cah 1
alter cbh 1
ac dec 20 1e4 2e9

* Middlebrook combination, differential
let tva = -(ac1.v(asump)-ac1.v(asumn))/(ac1.v(ainn)-ac1.v(ainp))
let iya = ac2.i(vazp)-ac2.i(vazn)
let tia = iya/(1-iya)
let ta  = (tva*tia-1)/(tva+tia+2)
let tvb = -(ac1.v(bsump)-ac1.v(bsumn))/(ac1.v(binn)-ac1.v(binp))
let iyb = ac2.i(vbzp)-ac2.i(vbzn)
let tib = iyb/(1-iyb)
let tb  = (tvb*tib-1)/(tvb+tib+2)

* Blackman: open over closed common-mode output impedance. Holding CMC also hangs the
* sense capacitors on the outputs, so the CM figures are estimates within a few degrees.
let tca = (ac4.v(aoutp)+ac4.v(aoutn))/(ac3.v(aoutp)+ac3.v(aoutn))-1
let tcb = (ac4.v(boutp)+ac4.v(boutn))/(ac3.v(boutp)+ac3.v(boutn))-1

let ta_db  = db(ta)
let ta_ph  = 180/pi*cph(ta)
let tb_db  = db(tb)
let tb_ph  = 180/pi*cph(tb)
let tca_db = db(tca)
let tca_ph = 180/pi*cph(tca)
let tcb_db = db(tcb)
let tcb_ph = 180/pi*cph(tcb)
print ta_db[0] ta_ph[0] tb_db[0] tb_ph[0] tca_db[0] tca_ph[0] tcb_db[0] tcb_ph[0]
set wr_singlescale
set wr_vecnames
wrdata loop.txt ta_db ta_ph
let loop_gain_10k_db = ta_db[0]
echo "loop_gain_10k_db = $&loop_gain_10k_db"

meas ac ugf1 when ta_db=0
meas ac ph1 find ta_ph at=ugf1
meas ac ugf2 when tb_db=0
meas ac ph2 find tb_ph at=ugf2
meas ac ugfc1 when tca_db=0
meas ac phc1 find tca_ph at=ugfc1
meas ac ugfc2 when tcb_db=0
meas ac phc2 find tcb_ph at=ugfc2

let pm_phase1_deg    = 180+ph1
let pm_phase2_deg    = 180+ph2
let cm_pm_phase1_deg = 180+phc1
let cm_pm_phase2_deg = 180+phc2
let ugf_phase1_mhz   = ugf1/1e6
let ugf_phase2_mhz   = ugf2/1e6
let cm_ugf_phase1_mhz = ugfc1/1e6
let cm_ugf_phase2_mhz = ugfc2/1e6
let phase_margin_deg    = min(pm_phase1_deg, pm_phase2_deg)
let cm_phase_margin_deg = min(cm_pm_phase1_deg, cm_pm_phase2_deg)
echo "pm_phase1_deg = $&pm_phase1_deg"
echo "pm_phase2_deg = $&pm_phase2_deg"
echo "ugf_phase1_mhz = $&ugf_phase1_mhz"
echo "ugf_phase2_mhz = $&ugf_phase2_mhz"
echo "cm_pm_phase1_deg = $&cm_pm_phase1_deg"
echo "cm_pm_phase2_deg = $&cm_pm_phase2_deg"
echo "cm_ugf_phase1_mhz = $&cm_ugf_phase1_mhz"
echo "cm_ugf_phase2_mhz = $&cm_ugf_phase2_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
.endc
.end
