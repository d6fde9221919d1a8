kuttle-tick loop: locked frequency at code 32

.include spice/kt_core.spice
.include spice/kuttle_tick.spice
.include benches/divider_cosim.spice

* 2 US RAMP FROM A DEAD SUPPLY, EVERY CAPACITOR DISCHARGED
VDD VDD 0 PWL(0 0 2u {vdd})
XTOP T5 T4 T3 T2 T1 T0 N3 N2 N1 N0 RSTN CLK WAKE VDD 0 kuttle_tick

* PINS THROUGH 1 KOHM, CODE 32, N = 4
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
VRST PR 0 PULSE(0 {vdd} 5u 20n 20n 1 2)
RRST PR RSTN 1k

.control
* Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit, which doubles
* the time points of the analog loop. The bridges hold no charge, so the default is kept.
set xtrtol=7
save v(clk) v(wake)
* The step is held to 3 ns. A longer step can carry a restorer stage halfway through its edge,
* and the run then stops with a timestep too small.
tran 20n 185u 0 3n uic
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(clk) v(wake)
.endc
.end
