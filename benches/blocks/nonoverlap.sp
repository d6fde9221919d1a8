kuttle-tick kt_nonoverlap block bench: gaps, duty and power with the converter switch loads

.include spice/kt_nonoverlap.spice

* SUPPLIES
VDD VDD 0 {vdd}
VSW NSW 0 0.45

* CLOCK AT 1 MHZ, EDGES LIKE THE VCO OUTPUT
VCK CKS 0 PULSE(0 {vdd} 0.2u 0.7n 0.7n 0.4993u 1u)
RCK CKS CLK 1k
CWCK CLK 0 20f

* DEVICE UNDER TEST AND ITS LOADS
XNOV CLK PHI1 PHI2 VDD 0 kt_nonoverlap
XSW1 NSW PHI1 CS 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW2 CS PHI2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
CCS CS 0 20f
CWP1 PHI1 0 10f
CWP2 PHI2 0 10f

.control
let vsup = @VDD[dc]
let vlo = 0.1 * vsup
let vmid = 0.5 * vsup
save v(PHI1) v(PHI2) i(VDD)

* The supply and CLK start with the rest at 0 V; the first 14 us are left out.
tran 2n 21.2u uic

meas tran f1 when v(PHI1)=$&vlo fall=1 from=15.5u
meas tran r2 when v(PHI2)=$&vlo rise=1 from=f1
meas tran f2 when v(PHI2)=$&vlo fall=1 from=16.1u
meas tran r1 when v(PHI1)=$&vlo rise=1 from=f2
meas tran p1r when v(PHI1)=$&vmid rise=1 from=15.1u
meas tran p1f when v(PHI1)=$&vmid fall=1 from=p1r
meas tran p1n when v(PHI1)=$&vmid rise=6 from=15.1u
meas tran p2r when v(PHI2)=$&vmid rise=1 from=15.1u
meas tran p2f when v(PHI2)=$&vmid fall=1 from=p2r
meas tran iavg avg i(VDD) from=14.2u to=21.2u
meas tran phi1_hi_v max v(PHI1) from=14.2u to=21.2u
meas tran phi1_lo_v min v(PHI1) from=14.2u to=21.2u
meas tran phi2_hi_v max v(PHI2) from=14.2u to=21.2u
meas tran phi2_lo_v min v(PHI2) from=14.2u to=21.2u

let gap12_ns = 1e9 * (r2 - f1)
let gap21_ns = 1e9 * (r1 - f2)
let period = (p1n - p1r) / 5
let duty1_pct = 100 * (p1f - p1r) / period
let duty2_pct = 100 * (p2f - p2r) / period
let p_nol_uw = -1e6 * iavg * vsup
print gap12_ns gap21_ns duty1_pct duty2_pct p_nol_uw
.endc
.end
