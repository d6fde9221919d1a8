kuttle-tick power, first run: kt_core's blocks on one supply each, from the nominal lock

* The divider here is its gate-level netlist, co-simulated, with its pin capacitance on CLK, so
* that the restorer drives the load that it drives in the product. The divider's own supply
* current comes from the second run (benches/power_divider.sp), whose transistor netlist is
* clocked by the CLK that this run writes out. benches/power.py runs both and adds them up.
.include benches/divider_cosim.spice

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
* RST_N is released at 0.3 us.
VRST PR 0 PULSE(0 {vdd} 0.3u 20n 20n 1 2)
RRST PR RSTN 1k

* NOMINAL LOCK OF THIS DECK AT TT
* The operating point holds these nodes and solves the rest with RST_N low. The values are this
* deck's averages from 60 to 70 us of a 70 us run at tt (25 December). The ring and the converter
* start from a static state all the same, and the loop needs about 40 us to settle from it, so the
* figures come after 50 us.
.ic v(vctrl)=0.67112 v(nr)=0.49663 v(nc)=0.49743 v(xvco.a6)=0 v(xsu.p)=0

.control
* As in the loop deck: the bridges hold no charge, so the default truncation tolerance is kept.
set xtrtol=7
save v(clk) v(wake) i(VBC) i(VCMP) i(VRING) i(VREST) i(VNOV) i(VSU)
* Steps of 3 ns at most, as in the loop deck
tran 20n 100u 0 3n
set wr_singlescale
set wr_vecnames
wrdata core.dat v(clk) v(wake)
* TWO WHOLE WAKE INTERVALS AFTER 50 US
* A failed meas leaves its vector undefined, so no figure is printed from it.
meas tran wake1 when v(WAKE)=0.6 rise=1 td=50u
meas tran wake3 when v(WAKE)=0.6 rise=3 td=50u
* The supply node is not saved, so its value is read from the source.
let vs = @VBC[dc]
meas tran ibc avg i(VBC) from=$&wake1 to=$&wake3
meas tran icmp avg i(VCMP) from=$&wake1 to=$&wake3
meas tran iring avg i(VRING) from=$&wake1 to=$&wake3
meas tran irest avg i(VREST) from=$&wake1 to=$&wake3
meas tran inov avg i(VNOV) from=$&wake1 to=$&wake3
meas tran isu avg i(VSU) from=$&wake1 to=$&wake3
let p_bias_converter_uw = -1e6 * vs * ibc
let p_comparator_uw = -1e6 * vs * icmp
let p_ring_uw = -1e6 * vs * iring
let p_restorer_uw = -1e6 * vs * irest
let p_nonoverlap_uw = -1e6 * vs * inov
let p_startup_uw = -1e6 * vs * isu
echo "wake1_s = $&wake1"
echo "wake3_s = $&wake3"
echo "p_bias_converter_uw = $&p_bias_converter_uw"
echo "p_comparator_uw = $&p_comparator_uw"
echo "p_ring_uw = $&p_ring_uw"
echo "p_restorer_uw = $&p_restorer_uw"
echo "p_nonoverlap_uw = $&p_nonoverlap_uw"
echo "p_startup_uw = $&p_startup_uw"
.endc
.end
