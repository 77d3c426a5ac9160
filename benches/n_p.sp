n and p: sg13_lv_nmos against sg13_lv_pmos at equal W/L, and bijou_inv_1 at its sizes

* one W and L for both devices, so that every ratio is at equal W/L
.param width=1u length=0.13u vds_linear=0.05

vvdd vdd 0 {vdd}

* linear region, |Vgs| = VDD and |Vds| = 50 mV
xn_linear n_linear vdd 0 0 sg13_lv_nmos w={width} l={length} ng=1
vn_linear n_linear 0 {vds_linear}
xp_linear p_linear 0 vdd vdd sg13_lv_pmos w={width} l={length} ng=1
vp_linear p_linear 0 {vdd-vds_linear}

* saturation, |Vgs| = |Vds| = VDD
xn_saturation n_saturation vdd 0 0 sg13_lv_nmos w={width} l={length} ng=1
vn_saturation n_saturation 0 {vdd}
xp_saturation p_saturation 0 vdd vdd sg13_lv_pmos w={width} l={length} ng=1
vp_saturation p_saturation 0 0

* bijou_inv_1, each side alone with the output held at the other rail
xinv_pull_down vdd inv_pull_down vdd 0 bijou_inv_1
vinv_pull_down inv_pull_down 0 {vdd}
xinv_pull_up 0 inv_pull_up vdd 0 bijou_inv_1
vinv_pull_up inv_pull_up 0 0

.control
set num_threads=1
op

* drain currents in uA, all positive
let i_n_linear_ua = -i(vn_linear) * 1e6
let i_p_linear_ua = i(vp_linear) * 1e6
let i_n_saturation_ua = -i(vn_saturation) * 1e6
let i_p_saturation_ua = i(vp_saturation) * 1e6
let inv_1_pull_down_ua = -i(vinv_pull_down) * 1e6
let inv_1_pull_up_ua = i(vinv_pull_up) * 1e6

* on-resistances from the solved drain voltages
let r_n_linear_ohm = v(n_linear) / (i_n_linear_ua * 1e-6)
let r_p_linear_ohm = (v(vdd) - v(p_linear)) / (i_p_linear_ua * 1e-6)

* ratios
let ratio_linear = r_p_linear_ohm / r_n_linear_ohm
let ratio_saturation = i_n_saturation_ua / i_p_saturation_ua
let inv_1_balance = inv_1_pull_up_ua / inv_1_pull_down_ua

print i_n_linear_ua i_p_linear_ua i_n_saturation_ua i_p_saturation_ua
print r_n_linear_ohm r_p_linear_ohm
print ratio_linear ratio_saturation
print inv_1_pull_down_ua inv_1_pull_up_ua inv_1_balance
quit
.endc

.end
