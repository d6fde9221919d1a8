kuttle-tick poly resistor block bench: noise against 4kT/R, and the temperature slopes

* ngspice 45 refuses .noise under KLU, so the deck names Sparse, in case KLU is ever set.
.options sparse

* RESISTORS ALONE, ONE END GROUNDED, TEST CURRENT INTO THE OTHER
* Each is one piece of the fixed part of kt_rtrim, so R and its noise sit where the bias branch works.
XS TS 0 0 rsil w=0.5u l=183.0849u b=28   $ the fixed part's rsil serpentine
IS 0 TS dc 0 ac 1
XH TH 0 0 rhigh w=2.2u l=160.0643u   $ the fixed part's rhigh bar
IH 0 TH dc 0 ac 1
XHB THB 0 0 rhigh w=2.2u l=160.0643u   $ the same bar at the bias current, for its flicker noise
IHB 0 THB dc 0.55u ac 1

.control
* Values cross from one analysis to the next as variables, since each analysis starts its own plot.
* The kit's Boltzmann constant is the 2004 CODATA value (r3_cmc), so the ratio is 1 within 2e-6.
let kb = 1.3806505e-23
foreach t 0 27 70
  option temp = $t
  noise v(TS) IS dec 1 100 1k
  setplot previous
  let r = onoise_spectrum[1] / inoise_spectrum[1]
  let ratio = onoise_spectrum[1] ^ 2 / (4 * kb * ($t + 273.15) * r)
  let r_kohm = 1e-3 * r
  set rsil_kohm_$t = "$&r_kohm"
  set rsil_ratio_$t = "$&ratio"
  noise v(TH) IH dec 1 100 1k
  setplot previous
  let r = onoise_spectrum[1] / inoise_spectrum[1]
  let ratio = onoise_spectrum[1] ^ 2 / (4 * kb * ($t + 273.15) * r)
  let r_kohm = 1e-3 * r
  set rhigh_kohm_$t = "$&r_kohm"
  set rhigh_ratio_$t = "$&ratio"
  noise v(THB) IHB dec 1 1 1k
  setplot previous
  let r = onoise_spectrum[3] / inoise_spectrum[3]
  let excess_1hz = onoise_spectrum[0] ^ 2 / (4 * kb * ($t + 273.15) * r)
  let excess_1khz = onoise_spectrum[3] ^ 2 / (4 * kb * ($t + 273.15) * r)
  set rhigh_biased_1hz_$t = "$&excess_1hz"
  set rhigh_biased_1khz_$t = "$&excess_1khz"
end

echo "rsil_kohm_0c = $rsil_kohm_0"
echo "rsil_kohm_27c = $rsil_kohm_27"
echo "rsil_kohm_70c = $rsil_kohm_70"
echo "rhigh_kohm_0c = $rhigh_kohm_0"
echo "rhigh_kohm_27c = $rhigh_kohm_27"
echo "rhigh_kohm_70c = $rhigh_kohm_70"
echo "rsil_noise_ratio_0c = $rsil_ratio_0"
echo "rsil_noise_ratio_27c = $rsil_ratio_27"
echo "rsil_noise_ratio_70c = $rsil_ratio_70"
echo "rhigh_noise_ratio_0c = $rhigh_ratio_0"
echo "rhigh_noise_ratio_27c = $rhigh_ratio_27"
echo "rhigh_noise_ratio_70c = $rhigh_ratio_70"
echo "rhigh_biased_ratio_1hz_27c = $rhigh_biased_1hz_27"
echo "rhigh_biased_ratio_1khz_27c = $rhigh_biased_1khz_27"
.endc
.end
