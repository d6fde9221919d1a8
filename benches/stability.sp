kuttle-tick stability: trim step from code 32 to 40 while locked

.include spice/kt_core.spice
.include spice/kuttle_tick.spice
.include benches/divider_pins.spice

* 2 US RAMP FROM A DEAD SUPPLY, EVERY CAPACITOR DISCHARGED
VDD VDD 0 PWL(0 0 2u {vdd})
XTOP T5 T4 T3 T2 T1 T0 N3 N2 N1 N0 RSTN CLK WAKE VDD 0 kuttle_tick

* PINS THROUGH 1 KOHM, CODE 32 STEPPED TO 40 AT 170 US, DIVIDER HELD IN RESET
* At slow_cold the loop is still settling at 110 us, so the step waits until 170 us.
RT5 VDD T5 1k
RT4 T4 0 1k
VSTEP PS 0 PWL(0 0 170u 0 170.02u {vdd})
RT3 PS T3 1k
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
tran 20n 270u 0 3n uic
set wr_singlescale
set wr_vecnames
wrdata stability.dat v(clk)
.endc
.end
