kuttle-tick mismatch: one sample, started from the nominal locked state

.include spice/kt_core.spice
.include spice/kuttle_tick.spice
.include benches/divider_pins.spice

* SUPPLY ON, CODE 32, DIVIDER HELD IN RESET
VDD VDD 0 {vdd}
XTOP T5 T4 T3 T2 T1 T0 N3 N2 N1 N0 RSTN CLK WAKE VDD 0 kuttle_tick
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

* NOMINAL LOCK AT TT, 1.2 V, 27 C
* Means over 140 to 150 us of a loop run from a dead supply (direct run, 24 December). The operating
* point holds these nodes and solves the rest with the loop open, the switch and array nodes
* included. At t = 0 they are released and the sample re-locks to its own point. The ring is held
* at one rail so that it starts at once, and the start-up pull is held released.
.ic v(xtop.vctrl)=0.67279 v(xtop.xcore.nr)=0.49664 v(xtop.xcore.nc)=0.49738 v(xtop.xvco.a6)=0 v(xtop.xsu.p)=0

.control
save v(clk) v(xtop.vctrl)
* Steps of 3 ns at most, as in the loop deck
tran 20n 100u 0 3n
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(clk) v(xtop.vctrl)
.endc
.end
