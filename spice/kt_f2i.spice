* Switched-capacitor converter, I_OUT = f * Cs * V(NC)
.subckt kt_f2i PHI1 PHI2 NR NC VDD VSS
XMP2 NC NC VDD VDD sg13_lv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ copy of MP1, so the VGSP cancel at lock

* SWITCHES AND CS
XSW1 NC PHI1 CS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 0.5 um keeps Cs within 0.02 % of NC at ss, 1.1 V
XSW2 CS PHI2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum width, least leakage from Cs
XCS CS VSS cap_cmim w=26.4u l=26.4u   $ 1.05 pF, R(32) Cs near 0.94 us

* FILTER
* C_B is split between the rails so that the MP2 node comes up near V_R on a dead-supply ramp.
XCB1 NC VDD cap_cmim w=58u l=58u   $ C_B about 10 pF in two pieces, pole near 3 f_u
XCB2 NC VSS cap_cmim w=58u l=58u

* LEAKAGE DUMMY
XDUM NR VSS VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u   $ off, the width of sw1 and sw2, cancels their leakage at 70 C
.ends kt_f2i
