* devices_range.spice  Sizes at and beyond the model's valid range
.subckt sizes VDD VSS A Y
XINSIDE  Y A VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
XWIDE    Y A VSS VSS sg13_hv_nmos w=20u l=1u
XSPLIT   Y A VDD VDD sg13_hv_pmos w=300u
+ l=1.5u ng=32
XSHORTP  Y A VDD VDD sg13_hv_pmos w=1u l=0.4u
XSHORTN  Y A VSS VSS sg13_hv_nmos w=1u l=0.4u
XLONG    Y A VSS VSS sg13_hv_nmos w=1u l=12u
XNARROW  Y A VDD VDD sg13_hv_pmos w=0.5u l=1u ng=2
XCAP     Y VSS cap_cmim w=40u l=40u
.ends sizes
