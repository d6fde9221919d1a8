kuttle-tick stability: trim step from code 32 to 40 while locked

.include spice/kt_core.spice

* 2 US RAMP FROM A DEAD SUPPLY, EVERY CAPACITOR DISCHARGED
VDD VDD 0 PWL(0 0 2u {vdd})
XCORE T5 T4 T3 T2 T1 T0 PHI1 PHI2 VCTRL VDD 0 kt_core
XVCO VCTRL CLK VDD VDD 0 kt_vco
XNOV CLK PHI1 PHI2 VDD 0 kt_nonoverlap

* WIRE ESTIMATES AS IN KUTTLE_TICK
* The divider netlist stops these runs with a timestep too small, so its four clock pins
* (sg13g2_dfrbpq_1, 2.77 fF each in the kit's typical Liberty) are a capacitor here.
CWVC VCTRL 0 20f
CWCLK CLK 0 20f
CDIV CLK 0 11f
CWP1 PHI1 0 10f
CWP2 PHI2 0 10f

* TRIM PINS THROUGH 1 KOHM, CODE 32, STEPPED TO 40 AT 170 US
* At slow_cold the loop is still settling at 110 us (signoff sim, 24 December), so the step waits until 170 us.
RT5 VDD T5 1k
RT4 T4 0 1k
VSTEP PS 0 PWL(0 0 170u 0 170.02u {vdd})
RT3 PS T3 1k
RT2 T2 0 1k
RT1 T1 0 1k
RT0 T0 0 1k

.control
save v(clk)
tran 20n 270u uic
set wr_singlescale
set wr_vecnames
wrdata stability.dat v(clk)
.endc
.end
