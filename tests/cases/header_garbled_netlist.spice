* A deliberately garbled header netlist: its subcircuit has a device line without nodes.
.subckt bijou_hdrsw_8 SLEEP VDD VDDV VSS
X0 VDD SLEEP
this line is no device
.ends bijou_hdrsw_8
