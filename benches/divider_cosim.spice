* The divider as its gate-level netlist, co-simulated by Icarus Verilog through d_cosim
* This is the synthesised netlist on the kit's Verilog cell models, not transistors. CLK is seen
* by digital bridges, and WAKE is driven from an ideal level through the output resistance of
* the flop that makes it. `make all` compiles build/divider/kt_divider_cosim.vvp.
.subckt kt_divider CLK RST_N NSEL3 NSEL2 NSEL1 NSEL0 WAKE VDD VSS

* INPUT PIN LOAD, TYPICAL LIBERTY
CCLK CLK VSS 11.1f   $ four sg13g2_dfrbpq_1 CLK pins, 2.77 fF each
CRST RST_N VSS 10.2f   $ two RESET_B pins, 5.09 fF each
CN3 NSEL3 VSS 1.4f   $ one D pin each
CN2 NSEL2 VSS 1.4f
CN1 NSEL1 VSS 1.4f
CN0 NSEL0 VSS 1.4f

* INPUT BRIDGES
* CLK is compared at 0.55 and 0.45 of the corner's supply, and the wrapper makes the
* hysteresis from the two bits. A bridge with equal low and high thresholds never goes
* undefined. The 150 ps delay stands for the flop's clock-to-Q delay at no load.
ACLKH [CLK] [clk_high] clk_bridge_high
ACLKL [CLK] [clk_low] clk_bridge_low
AIN [RST_N NSEL3 NSEL2 NSEL1 NSEL0] [rst_n_d nsel3_d nsel2_d nsel1_d nsel0_d] pin_bridge
.model clk_bridge_high adc_bridge in_low={0.55*vdd} in_high={0.55*vdd} rise_delay=150p fall_delay=150p
.model clk_bridge_low adc_bridge in_low={0.45*vdd} in_high={0.45*vdd} rise_delay=150p fall_delay=150p
.model pin_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=150p fall_delay=150p

* GATE-LEVEL NETLIST
* Input bit 0 is the most significant bit of the wrapper's vector.
ADIV [clk_high clk_low rst_n_d nsel3_d nsel2_d nsel1_d nsel0_d] [wake_d] divider_logic
.model divider_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/divider/kt_divider_cosim.vvp"]

* WAKE OUTPUT
* About 4 kohm from the 2.8 ns/pF rise-delay slope of sg13g2_dfrbpq_1 Q, loaded by the
* retiming inverter and the flop's own Q.
AOUT [wake_d] [wake_source] wake_bridge
.model wake_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p
RWAKE wake_source WAKE 4k
CWAKE WAKE VSS 5f

.ends kt_divider
