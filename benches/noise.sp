kuttle-tick noise: comparator, converter and bias noise at lock, referred to the converter's current

.include spice/kt_bias.spice
.include spice/kt_rtrim.spice
.include spice/kt_f2i.spice
.include spice/kt_comparator.spice
.include spice/kt_vco.spice
.include spice/kt_nonoverlap.spice

* ngspice 45 refuses .noise under KLU, so the deck names Sparse, in case KLU is ever set.
.options sparse

* SUPPLIES
* VV feeds the VCO's gain run alone, and is turned off before the noise run. With the ring
* powered, the operating points after the gain run failed gmin and source stepping.
VB VB 0 {vdd}
VDD VDD 0 {vdd}
VV VV 0 {vdd}

* BIAS BRANCH AT CODE 32
XBIAS NR VB 0 kt_bias
XRTRIM NR HI LO LO LO LO LO VDD 0 kt_rtrim
RHI VDD HI 1k
RLO LO 0 1k

* CONVERTER WITH ITS CLOCK STOPPED, BOTH SWITCHES OFF
* REQ is the converter's DC equivalent for this estimate only: the switched Cs drawn as 1/(f·Cs),
* set by the control section below so that the comparator balances. It is noiseless, because
* the post script adds the switched Cs's sampling noise by hand.
XF2I PHI1 PHI2 NR NC VDD 0 kt_f2i
RPHI1 PHI1 0 1k
RPHI2 PHI2 0 1k
REQ NC 0 900k noisy=0
IIN NC 0 dc 0 ac 1   $ test current drawn beside REQ, the input the noise is referred to

* COMPARATOR
* RHOLD holds VCTRL at its lock value for the operating point and stands for the loop's DC
* feedback through the VCO, for this estimate only. It is noiseless and carries no current once
* REQ balances the comparator. Above 16 Hz Cc's admittance is ten times its conductance or more,
* and below that the loop gain exceeds 250 at every corner, so the shaping is 1 there either way.
* A 1e15 H choke in its place stopped the VCO's gain run at its first step, so it was dropped.
XCMP NR NC VCTRL VDD 0 kt_comparator
RHOLD VCTRL VH 1e10 noisy=0
VH VH 0 {vdd - 0.5}

* CS ALONE, FOR ITS VALUE AT THE CORNER
XCSREF CSREF 0 cap_cmim w=25.95u l=25.95u   $ the converter's Cs
ICSREF 0 CSREF dc 0 ac 1
RCSREF CSREF 0 1e12 noisy=0   $ DC path only

* VCO ALONE FOR ITS GAIN, CONTROL FROM A SOURCE
* Two plateaus 50 mV apart, near the lock at every corner. Each settles for 5 us (RC 0.2 us,
* the clamp node about 1 us at slow_cold) and is timed over two periods, which must end
* within it. At slow_cold the first plateau runs near 0.46 MHz, so each lasts 12 us.
VCS VCS 0 PWL(0 {vdd - 0.5} 12u {vdd - 0.5} 12.1u {vdd - 0.55} 24u {vdd - 0.55})
RVC VCS VCO_IN 100k
CVC VCO_IN 0 2p
XVCO VCO_IN CLK VV VV 0 kt_vco
XNOV CLK PHI1V PHI2V VV 0 kt_nonoverlap
CWCLK CLK 0 20f   $ divider clock pins and wire, as in the loop
CWP1 PHI1V 0 10f
CWP2 PHI2V 0 10f
* The ring starts from one rail, so it swings at once.
.ic v(xvco.a6)=0

.control
* Values cross from one analysis to the next as variables, since each analysis starts its own plot.

* VCO GAIN
save v(CLK) v(VV)
* Steps of 3 ns at most, as in the loop deck
tran 10n 24u 0 3n
meas tran vsup find v(VV) at=23u
let vmid = 0.5 * vsup
meas tran edge_first_start when v(CLK)=$&vmid rise=1 from=5u to=12u
meas tran edge_first_end when v(CLK)=$&vmid rise=3 from=5u to=12u
meas tran edge_second_start when v(CLK)=$&vmid rise=1 from=17.1u to=24u
meas tran edge_second_end when v(CLK)=$&vmid rise=3 from=17.1u to=24u
let f_first = 2 / (edge_first_end - edge_first_start)
let f_second = 2 / (edge_second_end - edge_second_start)
let kvco = (f_second - f_first) / 0.05
let kvco_mhz_per_v = 1e-6 * kvco
set vsup = "$&vsup"
set f_first = "$&f_first"
set kvco = "$&kvco"
set kvco_mhz_per_v = "$&kvco_mhz_per_v"
delete all
alter VV dc = 0

* CS
ac lin 1 1k 1k
let cs = 1 / (2 * pi * 1e3 * abs(v(CSREF)))
let cs_pf = 1e12 * cs
set cs = "$&cs"
set cs_pf = "$&cs_pf"

* BIAS BRANCH
op
let i_bias = -i(VB)
let v_r = v(NR)
let r_kohm = 1e-3 * v_r / i_bias
let r_old = v_r / i_bias
set i_bias = "$&i_bias"
set v_r = "$&v_r"
set r_kohm = "$&r_kohm"

* REQ THAT BALANCES THE COMPARATOR
* Secant steps on the current that RHOLD carries, which is the comparator's net output, first
* with VCTRL at VDD - 0.5 V, then again at its lock value from the two plateaus.
set r_old = "$&r_old"
repeat 2
  alter REQ = $r_old
  op
  let h = (v(VCTRL) - v(VH)) / 1e10
  set h_old = "$&h"
  let r = 1.01 * $r_old
  set r_new = "$&r"
  repeat 6
    alter REQ = $r_new
    op
    let h = (v(VCTRL) - v(VH)) / 1e10
    let r = $r_new - h * ($r_new - $r_old) / (h - $h_old)
    set r_old = "$r_new"
    set h_old = "$&h"
    set r_new = "$&r"
  end
  alter REQ = $r_new
  op
  let f_lock = 1 / ($r_new * $cs)
  let vctrl_lock = $vsup - 0.5 - (f_lock - $f_first) / $kvco
  set vctrl_lock = "$&vctrl_lock"
  alter VH dc = $vctrl_lock
  set r_old = "$r_new"
end
op
let hold_pa = 1e12 * (v(VCTRL) - v(VH)) / 1e10
let req_kohm = 1e-3 * $r_new
let i_out = v(NC) / $r_new
let v_nc = v(NC)
let v_ctrl = v(VCTRL)
let f_lock = 1 / ($r_new * $cs)
let f_lock_mhz = 1e-6 * f_lock
set hold_pa = "$&hold_pa"
set req_kohm = "$&req_kohm"
set i_out = "$&i_out"
set v_nc = "$&v_nc"
set v_ctrl = "$&v_ctrl"
set f_lock_mhz = "$&f_lock_mhz"

* NOISE AND GAIN AT VCTRL FOR A CURRENT DRAWN FROM NC
noise v(VCTRL) IIN dec 20 0.1 1meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.dat inoise_spectrum onoise_spectrum
ac dec 20 0.1 1meg
let h_re = real(v(VCTRL))
let h_im = imag(v(VCTRL))
wrdata noise_gain.dat h_re h_im

echo "v_r = $v_r"
echo "r_kohm = $r_kohm"
echo "i_bias = $i_bias"
echo "i_out = $i_out"
echo "v_nc = $v_nc"
echo "req_kohm = $req_kohm"
echo "hold_pa = $hold_pa"
echo "cs_pf = $cs_pf"
echo "f_lock_mhz = $f_lock_mhz"
echo "kvco_mhz_per_v = $kvco_mhz_per_v"
echo "vctrl_lock = $vctrl_lock"
echo "v_ctrl = $v_ctrl"
.endc
.end
