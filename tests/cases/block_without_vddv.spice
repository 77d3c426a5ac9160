* A matcher whose headers feed a net named otherwise than vddv.
.subckt matcher code[0] load reference[0] sleep match VDD VSS
X0 VDD sleep switched VDD sg13_lv_pmos w=1.75u l=0.13u
X1 VSS sleep switched VSS sg13_lv_nmos w=0.3u l=1u
X2 match code[0] switched switched sg13_lv_pmos w=1.365u l=0.13u
X3 match code[0] VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 switched VSS 1e-15
.ends matcher
