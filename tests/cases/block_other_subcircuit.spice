* Another block's extracted netlist: no subcircuit matcher.
.subckt comparer code[0] load reference[0] sleep match VDD VSS
X0 VDD sleep vddv VDD sg13_lv_pmos w=1.75u l=0.13u
X1 VSS sleep vddv VSS sg13_lv_nmos w=0.3u l=1u
X2 match code[0] vddv vddv sg13_lv_pmos w=1.365u l=0.13u
X3 match code[0] VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends comparer
