kuttle-tick power: whole circuit with the divider, one supply source a block

.include build/divider/kt_divider.spice

* The divider netlist stops second-order gear with a timestep too small at random CLK edges,
* so this deck runs first order. A truncation tolerance of 30 (trtol, default 7) takes 2.2 times
* fewer CPU seconds at first order (10 us runs at tt, 24 December); the figures are averages of
* supply current over whole WAKE intervals, which do not hang on the edge timing.
.option maxord=1 trtol=30

* ONE SUPPLY A BLOCK, 2 US RAMPS FROM A DEAD SUPPLY, EVERY CAPACITOR DISCHARGED
VBC VBC 0 PWL(0 0 2u {vdd})
VCMP VCMP 0 PWL(0 0 2u {vdd})
VRING VRING 0 PWL(0 0 2u {vdd})
VREST VREST 0 PWL(0 0 2u {vdd})
VNOV VNOV 0 PWL(0 0 2u {vdd})
VDIV VDIV 0 PWL(0 0 2u {vdd})

* KT_CORE AND THE TOP LEVEL, SPLIT BY SUPPLY
XBIAS NR VBC 0 kt_bias
XRTRIM NR T5 T4 T3 T2 T1 T0 VBC 0 kt_rtrim
XF2I PHI1 PHI2 NR NC VBC 0 kt_f2i
XCMP NR NC VCTRL VCMP 0 kt_comparator
XVCO VCTRL CLK VRING VREST 0 kt_vco
XNOV CLK PHI1 PHI2 VNOV 0 kt_nonoverlap
XDIV CLK RSTN N3 N2 N1 N0 WAKE VDIV 0 kt_divider

* WIRE ESTIMATES, AS IN KT_CORE AND KUTTLE_TICK
CWNR NR 0 30f
CWNC NC 0 30f
CWVC VCTRL 0 30f
CWCLK CLK 0 20f
CWP1 PHI1 0 10f
CWP2 PHI2 0 10f

* PINS THROUGH 1 KOHM, CODE 32, N = 4
RT5 VBC T5 1k
RT4 T4 0 1k
RT3 T3 0 1k
RT2 T2 0 1k
RT1 T1 0 1k
RT0 T0 0 1k
RN3 N3 0 1k
RN2 VDIV N2 1k
RN1 N1 0 1k
RN0 N0 0 1k
VRST PR 0 PULSE(0 {vdd} 5u 20n 20n 1 2)
RRST PR RSTN 1k

.control
save v(clk) v(wake) i(VBC) i(VCMP) i(VRING) i(VREST) i(VNOV) i(VDIV)
tran 20n 150u uic
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(wake)
* two whole WAKE intervals after lock
meas tran wake6 when v(WAKE)=0.6 rise=6
meas tran wake8 when v(WAKE)=0.6 rise=8
meas tran vs find v(VBC) at=$&wake6
meas tran ibc avg i(VBC) from=$&wake6 to=$&wake8
meas tran icmp avg i(VCMP) from=$&wake6 to=$&wake8
meas tran iring avg i(VRING) from=$&wake6 to=$&wake8
meas tran irest avg i(VREST) from=$&wake6 to=$&wake8
meas tran inov avg i(VNOV) from=$&wake6 to=$&wake8
meas tran idiv avg i(VDIV) from=$&wake6 to=$&wake8
let p_bias_converter_uw = -1e6 * vs * ibc
let p_comparator_uw = -1e6 * vs * icmp
let p_ring_uw = -1e6 * vs * iring
let p_restorer_uw = -1e6 * vs * irest
let p_nonoverlap_uw = -1e6 * vs * inov
let p_divider_uw = -1e6 * vs * idiv
let power_uw = p_bias_converter_uw + p_comparator_uw + p_ring_uw + p_restorer_uw + p_nonoverlap_uw + p_divider_uw
echo "power_uw = $&power_uw"
echo "p_bias_converter_uw = $&p_bias_converter_uw"
echo "p_comparator_uw = $&p_comparator_uw"
echo "p_ring_uw = $&p_ring_uw"
echo "p_restorer_uw = $&p_restorer_uw"
echo "p_nonoverlap_uw = $&p_nonoverlap_uw"
echo "p_divider_uw = $&p_divider_uw"
.endc
.end
