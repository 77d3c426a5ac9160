* bijou_inv_1 garbled: another cell's subcircuit, and the cell's own line without its dot
.subckt bijou_inv_2 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends bijou_inv_2
subckt bijou_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends bijou_inv_1
