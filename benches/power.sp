kuttle-tick power: whole circuit with the divider, one supply source a block, from the nominal lock

.include build/divider/kt_divider.spice

* The divider netlist stops second-order gear with a timestep too small at random CLK edges,
* so this deck runs first order. A truncation tolerance of 30 (trtol, default 7) takes 2.2 times
* fewer CPU seconds at first order (10 us runs at tt, 24 December); the figures are averages of
* supply current over whole WAKE intervals, which do not hang on the edge timing.
.option maxord=1 trtol=30

* ONE SUPPLY A BLOCK
VBC VBC 0 {vdd}
VCMP VCMP 0 {vdd}
VRING VRING 0 {vdd}
VREST VREST 0 {vdd}
VNOV VNOV 0 {vdd}
VSU VSU 0 {vdd}
VDIV VDIV 0 {vdd}

* KT_CORE AND THE TOP LEVEL, SPLIT BY SUPPLY
XBIAS NR VBC 0 kt_bias
XRTRIM NR T5 T4 T3 T2 T1 T0 VBC 0 kt_rtrim
XF2I PHI1 PHI2 NR NC VBC 0 kt_f2i
XCMP NR NC VCTRL VCMP 0 kt_comparator
XVCO VCTRL CLK VRING VREST 0 kt_vco
XNOV CLK PHI1 PHI2 VNOV 0 kt_nonoverlap
XSU VCTRL PHI1 PHI2 VSU 0 kt_startup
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
* RST_N is released at 0.3 us, so that three WAKE pulses come by 47 us at tt and 50 periods follow 2 us.
VRST PR 0 PULSE(0 {vdd} 0.3u 20n 20n 1 2)
RRST PR RSTN 1k

* NOMINAL LOCK AT TT, AS IN THE MISMATCH DECK
* The operating point holds these nodes and solves the rest, the divider's included, with RST_N low.
.ic v(vctrl)=0.67279 v(nr)=0.49664 v(nc)=0.49738 v(xvco.a6)=0 v(xsu.p)=0

.control
save v(clk) v(wake) i(VBC) i(VCMP) i(VRING) i(VREST) i(VNOV) i(VSU) i(VDIV)
tran 20n 52u
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(wake)
* TWO WHOLE WAKE INTERVALS
meas tran wake1 when v(WAKE)=0.6 rise=1
meas tran wake3 when v(WAKE)=0.6 rise=3
meas tran vs find v(VBC) at=$&wake1
meas tran ibc avg i(VBC) from=$&wake1 to=$&wake3
meas tran icmp avg i(VCMP) from=$&wake1 to=$&wake3
meas tran iring avg i(VRING) from=$&wake1 to=$&wake3
meas tran irest avg i(VREST) from=$&wake1 to=$&wake3
meas tran inov avg i(VNOV) from=$&wake1 to=$&wake3
meas tran isu avg i(VSU) from=$&wake1 to=$&wake3
meas tran idiv avg i(VDIV) from=$&wake1 to=$&wake3
let p_bias_converter_uw = -1e6 * vs * ibc
let p_comparator_uw = -1e6 * vs * icmp
let p_ring_uw = -1e6 * vs * iring
let p_restorer_uw = -1e6 * vs * irest
let p_nonoverlap_uw = -1e6 * vs * inov
let p_startup_uw = -1e6 * vs * isu
let p_divider_uw = -1e6 * vs * idiv
let power_uw = p_bias_converter_uw + p_comparator_uw + p_ring_uw + p_restorer_uw + p_nonoverlap_uw + p_startup_uw + p_divider_uw
echo "power_uw = $&power_uw"
echo "p_bias_converter_uw = $&p_bias_converter_uw"
echo "p_comparator_uw = $&p_comparator_uw"
echo "p_ring_uw = $&p_ring_uw"
echo "p_restorer_uw = $&p_restorer_uw"
echo "p_nonoverlap_uw = $&p_nonoverlap_uw"
echo "p_startup_uw = $&p_startup_uw"
echo "p_divider_uw = $&p_divider_uw"
.endc
.end
