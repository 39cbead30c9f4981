* model_cells.spice    Capacitors of the model's cells, trimmed
* Cut down from an extracted netlist: only the capacitor lines that the
* model's characterisation reads, with one wiring capacitor across Ci.
.subckt int1_sc VDD VSS INP INN VREFP VREFN VCM SUMP SUMN OUTP OUTN TOPP TOPN
X1 VSS VSS cap_cmim l=25.77u w=25.77u
X2 cstp csbp cap_cmim l=25.77u w=25.77u
X3 cstp csbp cap_cmim l=25.77u w=25.77u
X4 cstn csbn cap_cmim l=25.77u w=25.77u
X5 cstn csbn cap_cmim l=25.77u w=25.77u
X6 TOPP cdbp cap_cmim l=25.77u w=25.77u
X7 TOPP cdbp cap_cmim l=25.77u w=25.77u
X8 TOPN cdbn cap_cmim w=25.77u
+ l=25.77u
X9 TOPN cdbn cap_cmim l=25.77u w=25.77u
X10 SUMP OUTP cap_cmim l=25.77u w=25.77u
X11 SUMP OUTP cap_cmim l=25.77u w=25.77u
X12 SUMN OUTN cap_cmim l=25.77u w=25.77u
X13 SUMN OUTN cap_cmim l=25.77u w=25.77u
Cw0 SUMP OUTP 1.5e-15
Cw1 DN VSS 1.05069e-14
.ends int1_sc

.subckt int2_sc VDD VSS INP INN VREFP VREFN VCM SUMP SUMN OUTP OUTN
XCSP1 CSTP CSBP cap_cmim w=12.86u l=12.86u
XCSN1 CSTN CSBN cap_cmim w=12.86u l=12.86u
XCDP1 CDTP CDBP cap_cmim w=12.86u l=12.86u
XCDN1 CDTN CDBN cap_cmim w=12.86u l=12.86u
XCIP1 SUMP OUTP cap_cmim w=12.86u l=12.86u
XCIN1 SUMN OUTN cap_cmim w=12.86u l=12.86u
.ends int2_sc

.subckt ofs_array VDD VSS VREFP VREFN VCM TOPP TOPN
X1 TOPP bp3 cap_cmim l=5.89u w=5.89u
X2 TOPP bp3 cap_cmim l=5.89u w=5.89u
X3 TOPP bp3 cap_cmim l=5.89u w=5.89u
X4 TOPP bp3 cap_cmim l=5.89u w=5.89u
X5 TOPP bp3 cap_cmim l=5.89u w=5.89u
X6 TOPP bp3 cap_cmim l=5.89u w=5.89u
X7 TOPP bp3 cap_cmim l=5.89u w=5.89u
X8 TOPP bp3 cap_cmim l=5.89u w=5.89u
X9 TOPP bp2 cap_cmim l=5.89u w=5.89u
X10 TOPP bp2 cap_cmim l=5.89u w=5.89u
X11 TOPP bp2 cap_cmim l=5.89u w=5.89u
X12 TOPP bp2 cap_cmim l=5.89u w=5.89u
X13 TOPP bp1 cap_cmim l=5.89u w=5.89u
X14 TOPP bp1 cap_cmim l=5.89u w=5.89u
X15 TOPP bp0 cap_cmim l=5.89u w=5.89u
X16 TOPN bn3 cap_cmim l=5.89u w=5.89u
X17 TOPN bn3 cap_cmim l=5.89u w=5.89u
X18 TOPN bn3 cap_cmim l=5.89u w=5.89u
X19 TOPN bn3 cap_cmim l=5.89u w=5.89u
X20 TOPN bn3 cap_cmim l=5.89u w=5.89u
X21 TOPN bn3 cap_cmim l=5.89u w=5.89u
X22 TOPN bn3 cap_cmim l=5.89u w=5.89u
X23 TOPN bn3 cap_cmim l=5.89u w=5.89u
X24 TOPN bn2 cap_cmim l=5.89u w=5.89u
X25 TOPN bn2 cap_cmim l=5.89u w=5.89u
X26 TOPN bn2 cap_cmim l=5.89u w=5.89u
X27 TOPN bn2 cap_cmim l=5.89u w=5.89u
X28 TOPN bn1 cap_cmim l=5.89u w=5.89u
X29 TOPN bn1 cap_cmim l=5.89u w=5.89u
X30 TOPN bn0 cap_cmim l=5.89u w=5.89u
.ends ofs_array
