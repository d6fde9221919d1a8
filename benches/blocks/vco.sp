kuttle-tick kt_vco block bench: frequency over VCTRL, gain at lock, supply power, CLK shape

.include spice/kt_vco.spice
.include spice/kt_nonoverlap.spice

* SUPPLIES
* Every supply ramps from 0 V in 10 us and all nodes start at 0 V, so the first plateau is the start-up test.
VDD VDD 0 PWL(0 0 10u {vdd})
VDDO VDDO 0 PWL(0 0 10u {vdd})
VL VL 0 PWL(0 0 10u {vdd})

* VCTRL PLATEAUS
* Levels are taken from VDD, like the control device, and the lock sits between VDD - 0.4 V and VDD - 0.6 V
* at every corner. The frequency only rises from one plateau to the next, so a count that runs late finds
* its edge on a later plateau and never fails; its figure is then left out. Each plateau settles for
* 1.7 us (RC is 0.2 us, the clamp node about 1 us at the slow corner), the two small steps at the top
* for less, and is then timed over one period. The ring has no noise, so one settled period is enough
* and keeps the run short.
VC VCS 0 PWL(0 {vdd-0.4} 20u {vdd-0.4} 20.1u {vdd-0.45} 27u {vdd-0.45} 27.1u {vdd-0.5}
+ 31.8u {vdd-0.5} 31.9u {vdd-0.55} 36.6u {vdd-0.55} 36.7u {vdd-0.6} 40.3u {vdd-0.6}
+ 40.4u 0.15 42.5u 0.15 42.6u 0 44.6u 0)
RC VCS VCTRL 100k
CC VCTRL 0 2p

* DEVICE UNDER TEST
XVCO VCTRL CLK VDD VDDO 0 kt_vco

* CLOCK LOAD: NON-OVERLAP WITH ITS SWITCHES, TWO DIVIDER CLOCK PINS, WIRE
* The flip-flops are held in reset. Their clock pins load CLK as in the divider, and no stacked
* node inside them floats, which otherwise stalls the transient now and then.
XNOV CLK PHI1 PHI2 VL 0 kt_nonoverlap
XSW1 NSW PHI1 CS 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW2 CS PHI2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
VSW NSW 0 0.45
CCS CS 0 20f
CWP1 PHI1 0 10f
CWP2 PHI2 0 10f
XFF1 Q1 QN1 CLK VL 0 VL 0 sg13g2_dfrbp_1
XFF2 Q2 QN2 CLK 0 0 VL 0 sg13g2_dfrbp_1
CWCK CLK 0 20f

.control
save v(CLK) v(VDD) i(VDD) i(VDDO)
* Steps of 3 ns at most, as in the loop deck
tran 8n 44.6u 0 3n uic

meas tran vsup find v(VDD) at=44.5u
let vmid = 0.5 * vsup
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup

* START-UP
meas tran t_first when v(CLK)=$&vmid rise=1
let t_start_us = 1e6 * t_first
print t_start_us

* CLK SHAPE AT VDD - 0.55 V, NEAR LOCK
meas tran c1 when v(CLK)=$&vmid rise=1 from=33.6u
meas tran c2 when v(CLK)=$&vmid fall=1 from=c1
meas tran c3 when v(CLK)=$&vmid rise=2 from=33.6u
meas tran trise trig v(CLK) val=$&vlo td=33.6u rise=1 targ v(CLK) val=$&vhi td=33.6u rise=1
meas tran tfall trig v(CLK) val=$&vhi td=33.6u fall=1 targ v(CLK) val=$&vlo td=33.6u fall=1
meas tran clk_hi_v max v(CLK) from=43.2u to=44.6u
meas tran clk_lo_v min v(CLK) from=43.2u to=44.6u
if c3 < 36.6u
  let duty_pct = 100 * (c2 - c1) / (c3 - c1)
  let rise_ns = 1e9 * trise
  let fall_ns = 1e9 * tfall
  print duty_pct rise_ns fall_ns
end

* FREQUENCY AND SUPPLY CURRENTS OVER ONE PERIOD PER PLATEAU
meas tran a0 when v(CLK)=$&vmid rise=1 from=14u
meas tran b0 when v(CLK)=$&vmid rise=2 from=14u
meas tran n0 avg i(VDD) from=a0 to=b0
meas tran o0 avg i(VDDO) from=a0 to=b0
meas tran a1 when v(CLK)=$&vmid rise=1 from=21.8u
meas tran b1 when v(CLK)=$&vmid rise=2 from=21.8u
meas tran n1 avg i(VDD) from=a1 to=b1
meas tran o1 avg i(VDDO) from=a1 to=b1
meas tran a2 when v(CLK)=$&vmid rise=1 from=28.8u
meas tran b2 when v(CLK)=$&vmid rise=2 from=28.8u
meas tran n2 avg i(VDD) from=a2 to=b2
meas tran o2 avg i(VDDO) from=a2 to=b2
meas tran a3 when v(CLK)=$&vmid rise=1 from=33.6u
meas tran b3 when v(CLK)=$&vmid rise=2 from=33.6u
meas tran n3 avg i(VDD) from=a3 to=b3
meas tran o3 avg i(VDDO) from=a3 to=b3
meas tran a4 when v(CLK)=$&vmid rise=1 from=38.4u
meas tran b4 when v(CLK)=$&vmid rise=2 from=38.4u
meas tran n4 avg i(VDD) from=a4 to=b4
meas tran o4 avg i(VDDO) from=a4 to=b4
meas tran a5 when v(CLK)=$&vmid rise=1 from=41.6u
meas tran b5 when v(CLK)=$&vmid rise=2 from=41.6u
meas tran a6 when v(CLK)=$&vmid rise=1 from=43.2u
meas tran b6 when v(CLK)=$&vmid rise=2 from=43.2u

* Zero marks a plateau left out of the lock search below.
let f0 = 0
let f1 = 0
let f2 = 0
let f3 = 0
let f4 = 0
if b0 < 20u
  let f0 = 1e-6 / (b0 - a0)
  let f_mhz_vdd_m0p40 = f0
  print f_mhz_vdd_m0p40
end
if b1 < 27u
  let f1 = 1e-6 / (b1 - a1)
  let f_mhz_vdd_m0p45 = f1
  print f_mhz_vdd_m0p45
end
if b2 < 31.8u
  let f2 = 1e-6 / (b2 - a2)
  let f_mhz_vdd_m0p50 = f2
  print f_mhz_vdd_m0p50
end
if b3 < 36.6u
  let f3 = 1e-6 / (b3 - a3)
  let f_mhz_vdd_m0p55 = f3
  print f_mhz_vdd_m0p55
end
if b4 < 40.3u
  let f4 = 1e-6 / (b4 - a4)
  let f_mhz_vdd_m0p60 = f4
  print f_mhz_vdd_m0p60
end
if b5 < 42.5u
  let f_mhz_v0p15 = 1e-6 / (b5 - a5)
  print f_mhz_v0p15
end
if b6 < 44.6u
  let fmax_mhz = 1e-6 / (b6 - a6)
  print fmax_mhz
end

* LOCK AT 1 MHZ: THE PLATEAUS ON EITHER SIDE, GAIN AND POWER BY LINEAR INTERPOLATION
let found = 0
if f0 > 0
  if f0 < 1
    if f1 >= 1
      let found = 1
      let dlow = 0.4
      let flow = f0
      let fhigh = f1
      let nlow = n0
      let nhigh = n1
      let olow = o0
      let ohigh = o1
    end
  end
end
if f1 > 0
  if f1 < 1
    if f2 >= 1
      let found = 1
      let dlow = 0.45
      let flow = f1
      let fhigh = f2
      let nlow = n1
      let nhigh = n2
      let olow = o1
      let ohigh = o2
    end
  end
end
if f2 > 0
  if f2 < 1
    if f3 >= 1
      let found = 1
      let dlow = 0.5
      let flow = f2
      let fhigh = f3
      let nlow = n2
      let nhigh = n3
      let olow = o2
      let ohigh = o3
    end
  end
end
if f3 > 0
  if f3 < 1
    if f4 >= 1
      let found = 1
      let dlow = 0.55
      let flow = f3
      let fhigh = f4
      let nlow = n3
      let nhigh = n4
      let olow = o3
      let ohigh = o4
    end
  end
end
if found > 0
  let kvco_mhz_per_v = (fhigh - flow) / 0.05
  let share = (1 - flow) / (fhigh - flow)
  let vctrl_lock_v = vsup - dlow - 0.05 * share
  let p_ring_uw = -1e6 * vsup * (nlow + share * (nhigh - nlow))
  let p_out_uw = -1e6 * vsup * (olow + share * (ohigh - olow))
  print kvco_mhz_per_v vctrl_lock_v p_ring_uw p_out_uw
end
.endc
.end
