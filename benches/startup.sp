kuttle-tick startup: 10 us supply ramp from 0 V

.include spice/kt_core.spice
.include spice/kuttle_tick.spice
.include benches/divider_pins.spice

* 10 US RAMP FROM A DEAD SUPPLY, EVERY CAPACITOR DISCHARGED
VDD VDD 0 PWL(0 0 10u {vdd})
XTOP T5 T4 T3 T2 T1 T0 N3 N2 N1 N0 RSTN CLK WAKE VDD 0 kuttle_tick

* PINS THROUGH 1 KOHM, CODE 32, DIVIDER HELD IN RESET
RT5 VDD T5 1k
RT4 T4 0 1k
RT3 T3 0 1k
RT2 T2 0 1k
RT1 T1 0 1k
RT0 T0 0 1k
RN3 N3 0 1k
RN2 VDD N2 1k
RN1 N1 0 1k
RN0 N0 0 1k
RRST RSTN 0 1k

.control
save v(clk) v(xtop.vctrl) v(xtop.xsu.p)
* Steps of 3 ns at most, as in the loop deck
tran 20n 220u 0 3n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(clk)
wrdata startup_nodes.dat v(xtop.vctrl) v(xtop.xsu.p)
.endc
.end
