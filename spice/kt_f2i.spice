* Switched-capacitor converter, I_OUT = f * Cs * V(NC)
.subckt kt_f2i PHI1 PHI2 NR NC VDD VSS
XMP2A NC NC VDD VDD sg13_lv_pmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ copy of MP1's halves, so the VGSP cancel at lock
XMP2B NC NC VDD VDD sg13_lv_pmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SWITCHES AND CS
XSW1 NC PHI1 CS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 0.5 um keeps Cs within 0.02 % of NC at ss, 1.1 V
XSW2 CS PHI2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum width, least leakage from Cs
XCS CS VSS cap_cmim w=25.95u l=25.95u   $ 1.01 pF, half of its 31 fF of extracted wiring taken off, so the trim range suits both tt and slow_cold

* FILTER
* C_B goes to VDD, the source of MP2, so a supply step leaves its gate-source voltage in place.
XCB1 NC VDD cap_cmim w=48u l=48u   $ C_B about 6.9 pF in two pieces, pole near 3 f_u with margin at slow_cold
XCB2 NC VDD cap_cmim w=48u l=48u

* LEAKAGE DUMMY
XDUM NR VSS VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u   $ off, the width of sw1 and sw2, cancels their leakage at 70 C
.ends kt_f2i
