Code bits into the extracted bijou_xor2_1 of a gated row in sleep

.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply = 1.2
.include bijou_xor2_1.spice

.options method=gear maxord=2 reltol=1e-4 abstol=1e-14 vntol=1e-7

* gated inverter, PMOS body on its own supply
.subckt gated_inverter input output supply ground count=1
xpmos output input supply supply sg13_lv_pmos w=1.40u l=0.13u ng=1 m={count}
xnmos output input ground ground sg13_lv_nmos w=0.74u l=0.13u ng=1 m={count}
.ends

* supplies and sleep
vdd vdd 0 {supply}
vss vss 0 0
vsleep sleep 0 pulse(0 {supply} 10n 100p 100p 1 2)

* header, 8 fingers of 1.18 um, well on VDD
xheader vddv sleep vdd vdd sg13_lv_pmos w=9.44u l=0.13u ng=8

* weak pull-down, current sensed
vpulldown vddv pulldown_drain 0
xpulldown pulldown_drain sleep vss vss sg13_lv_nmos w=0.3u l=1u ng=1

* idle gated load
xload vss load_output vddv vss gated_inverter count=48

* A and B held high by always-on ports, each current sensed; the xor's supply and NWell are its
* VDD port, here on VDDV through a sense of its own
vcode_a port_a 0 {supply}
vcode_a_sense port_a code_a 0
vcode_b port_b 0 {supply}
vcode_b_sense port_b code_b 0
vxor_supply vddv xor_supply 0
xxor code_a code_b xor_output xor_supply vss bijou_xor2_1
xreceiver xor_output receiver_output vddv vss gated_inverter

.tran 1n 20u 0 10n

.meas tran vddv_mid find v(vddv) at=10u
.meas tran vddv_settled find v(vddv) at=20u
.meas tran xor_output_settled find v(xor_output) at=20u
.meas tran code_a_current find i(vcode_a_sense) at=20u
.meas tran code_b_current find i(vcode_b_sense) at=20u
.meas tran xor_supply_current find i(vxor_supply) at=20u
.meas tran pulldown_current find i(vpulldown) at=20u

.control
set num_threads=1
.endc

.end
