Code bits into the extracted bijou_mux2_1 of a gated row in sleep

.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply = 1.2
.include bijou_mux2_1.spice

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

* D0, D1 and S held high by always-on ports, each current sensed; the mux's supply and NWell are
* its VDD port, here on VDDV through a sense of its own
vcode0 port0 0 {supply}
vcode0_sense port0 code0 0
vcode1 port1 0 {supply}
vcode1_sense port1 code1 0
vselect port_select 0 {supply}
vselect_sense port_select select 0
vmux_supply vddv mux_supply 0
xmux code0 code1 select mux_output mux_supply vss bijou_mux2_1
xreceiver mux_output receiver_output vddv vss gated_inverter

.tran 1n 20u 0 10n

.meas tran vddv_mid find v(vddv) at=10u
.meas tran vddv_settled find v(vddv) at=20u
.meas tran mux_output_settled find v(mux_output) at=20u
.meas tran code0_current find i(vcode0_sense) at=20u
.meas tran code1_current find i(vcode1_sense) at=20u
.meas tran select_current find i(vselect_sense) at=20u
.meas tran mux_supply_current find i(vmux_supply) at=20u
.meas tran pulldown_current find i(vpulldown) at=20u

.control
set num_threads=1
.endc

.end
