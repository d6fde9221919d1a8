kuttle-tick kt_f2i block bench: Cs settling against the MP2 node, and switch leakage

.include spice/kt_bias.spice
.include spice/kt_rtrim.spice
.include spice/kt_f2i.spice
.include spice/kt_comparator.spice

* SUPPLIES
VB VB 0 {vdd}
VF VF 0 {vdd}
VR VR 0 {vdd}
VC VC 0 {vdd}

* BIAS AT CODE 32 FOR THE CONVERTER, A TWIN FOR THE DUMMY LEAKAGE, AND ONE FOR THE COMPARATOR
XBIAS NR VB 0 kt_bias
XRTRIM NR HI LO LO LO LO LO VR 0 kt_rtrim
XBIAS2 NR2 VB2 0 kt_bias
XRTRIM2 NR2 HI LO LO LO LO LO VR 0 kt_rtrim
VB2 VB2 0 {vdd}
XBIAS3 NR3 VB3 0 kt_bias
VB3 VB3 0 {vdd}
XRTRIM3 NR3 HI LO LO LO LO LO VR 0 kt_rtrim
RHI VR HI 1k
RLO LO 0 1k

* CONVERTER, LOADED BY THE COMPARATOR
XF2I PHI1 PHI2 NR NC VF 0 kt_f2i
XCMP NR3 NC VCTRL VC 0 kt_comparator
RVC VCTRL VH 100k
VH VH 0 {0.5 * vdd}

* PHASES AT 0.79 MHZ THROUGH 2 KOHM
VP1 P1 0 PULSE(0 {vdd} 0.05u 3n 3n 0.614u 1.266u)
VP2 P2 0 PULSE(0 {vdd} 0.683u 3n 3n 0.549u 1.266u)
RP1 P1 PHI1 2k
RP2 P2 PHI2 2k

.control
let vh = @VB[dc]
save v(NC) v(xf2i.cs) i(VF) i(VB) i(VB2)
tran 10n 41.2u uic
meas tran vnc find v(NC) at=40.66u
meas tran vcs find v(xf2i.cs) at=40.66u
meas tran iout avg i(VF) from=30.186u to=39.048u
let cs_err_pct = 100 * (vnc - vcs) / vnc
let i_out_ua = -1e6 * iout
set cs_err = "$&cs_err_pct"
set v_nc = "$&vnc"
set i_out = "$&i_out_ua"

* clock stopped in either phase
alter @VP1[pulse] [ $&vh $&vh 0 1n 1n 1 2 ]
alter @VP2[pulse] [ 0 0 0 1n 1n 1 2 ]
op
let leak = -1e9 * i(VF)
let dummy = 1e9 * (i(VB2) - i(VB))
set leak_phi1 = "$&leak"
set dummy_leak = "$&dummy"
alter @VP1[pulse] [ 0 0 0 1n 1n 1 2 ]
alter @VP2[pulse] [ $&vh $&vh 0 1n 1n 1 2 ]
op
let leak = -1e9 * i(VF)
echo "cs_err_pct = $cs_err"
echo "v_nc = $v_nc"
echo "i_out_ua = $i_out"
echo "leak_phi1_na = $leak_phi1"
echo "leak_phi2_na = $&leak"
echo "dummy_na = $dummy_leak"
.endc
.end
