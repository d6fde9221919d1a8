kuttle-tick trim_dc: R = V_R / I_BIAS over all 64 codes

.include spice/kt_bias.spice
.include spice/kt_rtrim.spice

VB VB 0 {vdd}
VL VL 0 {vdd}
XBIAS NR VB 0 kt_bias
XR NR T5 T4 T3 T2 T1 T0 VL 0 kt_rtrim

* TRIM PINS THROUGH 1 KOHM
VCODE CODE 0 0
BT5 P5 0 V = {vdd} * (floor(v(CODE) / 32 + 0.01) - 2 * floor(v(CODE) / 64 + 0.01))
RT5 P5 T5 1k
BT4 P4 0 V = {vdd} * (floor(v(CODE) / 16 + 0.01) - 2 * floor(v(CODE) / 32 + 0.01))
RT4 P4 T4 1k
BT3 P3 0 V = {vdd} * (floor(v(CODE) / 8 + 0.01) - 2 * floor(v(CODE) / 16 + 0.01))
RT3 P3 T3 1k
BT2 P2 0 V = {vdd} * (floor(v(CODE) / 4 + 0.01) - 2 * floor(v(CODE) / 8 + 0.01))
RT2 P2 T2 1k
BT1 P1 0 V = {vdd} * (floor(v(CODE) / 2 + 0.01) - 2 * floor(v(CODE) / 4 + 0.01))
RT1 P1 T1 1k
BT0 P0 0 V = {vdd} * (floor(v(CODE) / 1 + 0.01) - 2 * floor(v(CODE) / 2 + 0.01))
RT0 P0 T0 1k

.control
dc VCODE 0 63 1
let r = v(NR) / (-i(VB))
let worst = 0
let least = 100
let k = 0
while k < 63
  let step = 100 * (r[k + 1] - r[k]) / r[k]
  if step > worst
    let worst = step
  end
  if step < least
    let least = step
  end
  let k = k + 1
end
let step_3_4 = 100 * (r[4] - r[3]) / r[3]
let step_7_8 = 100 * (r[8] - r[7]) / r[7]
let step_15_16 = 100 * (r[16] - r[15]) / r[15]
let step_31_32 = 100 * (r[32] - r[31]) / r[31]
let r0_kohm = r[0] / 1000
let r32_kohm = r[32] / 1000
let r63_kohm = r[63] / 1000
let ibias32_ua = -1e6 * i(VB)[32]
echo "step_pct = $&worst"
echo "least_step_pct = $&least"
echo "step_3_4_pct = $&step_3_4"
echo "step_7_8_pct = $&step_7_8"
echo "step_15_16_pct = $&step_15_16"
echo "step_31_32_pct = $&step_31_32"
echo "r0_kohm = $&r0_kohm"
echo "r32_kohm = $&r32_kohm"
echo "r63_kohm = $&r63_kohm"
echo "ibias32_ua = $&ibias32_ua"
.endc
.end
