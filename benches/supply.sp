kuttle-tick supply: locked frequency on plateaus of 1.2, 1.1 and 1.3 V

.include spice/kt_core.spice

* DEAD SUPPLY, THEN PLATEAUS WITH 10 US RAMPS, EVERY CAPACITOR DISCHARGED AT T = 0
* At slow_cold and 70 C the loop locks from the dead supply near 130 us, and settles to 0.1 % about
* 110 us after a plateau change (sign-off run of 24 December). The post script's windows are
* 145 to 220, 345 to 420 and 545 to 620 us, each 115 us after its ramp ends.
VDD VDD 0 PWL(0 0 2u 1.2 220u 1.2 230u 1.1 420u 1.1 430u 1.3 620u 1.3)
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

* TRIM PINS THROUGH 1 KOHM, CODE 32
RT5 VDD T5 1k
RT4 T4 0 1k
RT3 T3 0 1k
RT2 T2 0 1k
RT1 T1 0 1k
RT0 T0 0 1k

.control
save v(clk)
tran 20n 620u uic
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(clk)
.endc
.end
