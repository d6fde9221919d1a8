kuttle-tick wake-up divider, interval, pulse width and supply power at N = 4
.include build/divider/kt_divider.spice

* The run starts from the operating point, with RST_N low, so that every flop
* starts from its reset state. The step is held to 10 ns. With 50 ns steps the
* run stopped with "timestep too small" on the first step after the breakpoint
* where a CLK edge starts, at slow_cold and at three crossings; with 10 ns it
* ran to the end at every corner and crossing (record of design failures).

* SUPPLIES
* The divider has its own source, so that its current is read alone.
vdut dut_vdd 0 {vdd}
vpins pin_vdd 0 {vdd}

* CLOCK
* 1 MHz through 4 kohm with 2 ns edges into 20 fF of wiring
vclk clk_source 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk clk_source clk 4k
cclk clk 0 20f

* RESET AND CODE
* RST_N is released at 3.2 us, between CLK edges. NSEL = 0100 (N = 4).
vrst rst_source 0 pwl(0 0 3.2u 0 3.205u {vdd})
rrst rst_source rst_n 10k
rsel3 nsel3 0 10k
rsel2 nsel2 pin_vdd 10k
rsel1 nsel1 0 10k
rsel0 nsel0 0 10k

* DIVIDER
xdut clk rst_n nsel3 nsel2 nsel1 nsel0 wake dut_vdd 0 kt_divider
cwake wake 0 10f

.control
set num_threads=1
save v(wake) i(vdut)
tran 1n 53u 0 10n

let supply = @vdut[dc]
let half = supply / 2

* MEASUREMENTS
* The first to third WAKE pulses span two whole intervals. A failed meas
* leaves its vector undefined, so no figure is printed from it.
meas tran wake_rise1 when v(wake)=half rise=1
meas tran wake_fall1 when v(wake)=half fall=1
meas tran wake_rise2 when v(wake)=half rise=2
meas tran wake_rise3 when v(wake)=half rise=3
meas tran dut_current avg i(vdut) from=wake_rise1 to=wake_rise3

* FIGURES
let interval_periods = (wake_rise2 - wake_rise1) / 1u
let width_ns = (wake_fall1 - wake_rise1) / 1n
let power_uw = -dut_current * supply / 1u
print interval_periods
print width_ns
print power_uw
.endc

.end
