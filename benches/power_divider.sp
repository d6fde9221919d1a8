kuttle-tick power, second run: the divider's transistors on the first run's CLK

* The synthesised netlist on the kit's cells, as transistors. CLK is the waveform that the first
* run (benches/power_core.sp) wrote out, replayed by an ideal source from clk_pwl.sp, which
* benches/power.py writes into the run folder. The source, not VDIV, charges the clock pins, as
* the restorer does in the product; the first run holds that load as the pins' capacitance.
.include build/divider/kt_divider.spice
.include clk_pwl.sp

VDIV VDIV 0 {vdd}

* RST_N AND N = 4 THROUGH 1 KOHM, AS IN THE FIRST RUN
VRST PR 0 PULSE(0 {vdd} 0.3u 20n 20n 1 2)
RRST PR RSTN 1k
RN3 N3 0 1k
RN2 VDIV N2 1k
RN1 N1 0 1k
RN0 N0 0 1k

XDIV CLK RSTN N3 N2 N1 N0 WAKE VDIV 0 kt_divider

* The operating point starts every flop from its reset state, with RST_N low. The step is held
* to 10 ns, as in the divider's block bench, which stopped at CLK edges with 50 ns steps.
.control
save v(clk) v(wake) i(VDIV)
tran 20n 52u 0 10n
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(clk) v(wake)
* TWO WHOLE WAKE INTERVALS OF THIS RUN'S OWN WAKE
meas tran wake1 when v(WAKE)=0.6 rise=1
meas tran wake3 when v(WAKE)=0.6 rise=3
let vs = @VDIV[dc]
meas tran idiv avg i(VDIV) from=$&wake1 to=$&wake3
let p_divider_uw = -1e6 * vs * idiv
echo "wake1_s = $&wake1"
echo "wake3_s = $&wake3"
echo "p_divider_uw = $&p_divider_uw"
.endc
.end
