kuttle-tick core_dc: V_R and the supply current of kt_core at code 32, switches open

.include spice/kt_core.spice

VDD VDD 0 {vdd}
VCTRL VCTRL 0 {vdd / 2}
XDUT VDD 0 0 0 0 0 0 0 VCTRL VDD 0 kt_core

.control
op
let v_r = v(xdut.nr)
let i_vdd_ua = -1e6 * i(VDD)
echo "v_r = $&v_r"
echo "i_vdd_ua = $&i_vdd_ua"
.endc
.end
