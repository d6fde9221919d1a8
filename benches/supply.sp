kuttle-tick supply: plateaus of 1.2, 1.1, 1.2 and 1.3 V with 10 us steps

.include spice/kt_core.spice
.include spice/kuttle_tick.spice
.include benches/divider_pins.spice

* DEAD SUPPLY, THEN 0.1 V STEPS WITH 10 US RAMPS AT 200, 340 AND 480 US
* Each plateau's window holds its last 65 us. The first plateau leaves the dead-supply
* start 135 us at slow_cold, where start-up takes about 115 us.
VDD VDD 0 PWL(0 0 2u 1.2 200u 1.2 210u 1.1 340u 1.1 350u 1.2 480u 1.2 490u 1.3 620u 1.3)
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
save v(clk)
* Steps of 3 ns at most, as in the loop deck
tran 20n 620u 0 3n uic
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(clk)
.endc
.end
