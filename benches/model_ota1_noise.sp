* ======================================================================
* model_ota1_noise.sp  OTA A input noise, alone and as an integrator
* ======================================================================
* The first copy is OTA A with its output held at zero by a servo whose
* loop is open at every noise frequency, as in the ota1_dc bench. Its
* input-referred spectrum is OTA A's own. The second copy is the first
* integrator held in phase 2, with OTA A closing the loop through Ci and
* a noiseless conductance for the DC level. Its output noise, referred
* to the input through Ci/Cs, carries the capacitors on the summing node.
* Noise runs take the sparse solver, since KLU returns wrong noise.

.param vcmv = 1.5

VDD   VDD    0      {vdd}
VCM   VCM    0      {vcmv}
VRP   VREFP  0      DC 2.0 AC 1
VRN   VREFN  0      1.0
IREF  VDD    IBIAS  10u
RREF  VDD    IBIAS  10meg
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias

* ----------------------------------------------------------------------
* Static phase 2, D = 1, offset array disabled
* ----------------------------------------------------------------------

VLO   LO     0      0
VHI   HI     0      {vdd}

* ----------------------------------------------------------------------
* OTA A alone
* ----------------------------------------------------------------------

XDUT  VDD 0 INP INN OUTP OUTN VCM VBN VBNC VBP VBPC LO HI HI LO ota1
XLP   OUTP   0      cap_cmim w=18.2u l=18.2u
XLN   OUTN   0      cap_cmim w=18.2u l=18.2u

ESERV SERR   0      VOL='-10*V(OUTP,OUTN)'
RSERV SERR   SERV   1
CSERV SERV   0      1e9
EINP  INPX   0      VOL='vcmv+V(SERV)/2'
EINN  INN    0      VOL='vcmv-V(SERV)/2'
VTEST INP    INPX   DC 0 AC 1

ECMS  CMS    0      VOL='V(VBN)+1000*(0.5*(V(OUTP)+V(OUTN))-vcmv)'
RCMS  CMS    XDUT.CMC 1e9

* ----------------------------------------------------------------------
* First integrator in phase 2
* ----------------------------------------------------------------------

VBRP  BRP    0      {vdd/2}
VBRN  BRN    0      {vdd/2}
XINT  VDD 0 BRP BRN VREFP VREFN VCM X1P X1N VBN VBNC VBP VBPC
+     LO HI LO HI LO HI LO HI LO HI
+     LO HI LO HI HI LO HI LO HI LO LO HI
+     integrator1

* Voltage-controlled currents stand in for 10 GOhm from each output to
* its summing node, since they add no noise.
GDCP  X1P    XINT.SUMP  X1P  XINT.SUMP  1e-10
GDCN  X1N    XINT.SUMN  X1N  XINT.SUMN  1e-10

ECMI  CMI    0      VOL='V(VBN)+1000*(0.5*(V(X1P)+V(X1N))-vcmv)'
RCMI  CMI    XINT.XOTA.CMC 1e9

.nodeset v(outp)={vcmv} v(outn)={vcmv} v(serv)=0 v(xdut.cmc)=0.9
.nodeset v(x1p)={vcmv} v(x1n)={vcmv} v(xint.sump)={vcmv} v(xint.sumn)={vcmv}
.nodeset v(xint.xota.cmc)=0.9

.options sparse

.control
set noaskquit
set num_threads=1
set height=100000
set width=200
noise v(outp,outn) VTEST dec 5 10 1e8
setplot noise1
print inoise_spectrum
noise v(x1p,x1n) VRP dec 5 10 1e8
setplot noise3
print onoise_spectrum inoise_spectrum
.endc
.end
