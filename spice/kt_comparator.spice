* Current comparator, integrates a quarter of I_OUT - I_BIAS on Cc
.subckt kt_comparator NR NC VCTRL VDD VSS

* I_OUT COPY, SOURCES INTO VCTRL
XMO1 VCTRL NC O1 VDD sg13_lv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ four MP2 units in series give k_m = 0.25
XMO2 O1 NC O2 VDD sg13_lv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO3 O2 NC O3 VDD sg13_lv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO4 O3 NC VDD VDD sg13_lv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* I_BIAS COPY
XMB1 ND2 NR B1 VDD sg13_lv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ same stack on the MP1 gate
XMB2 B1 NR B2 VDD sg13_lv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3 B2 NR B3 VDD sg13_lv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB4 B3 NR VDD VDD sg13_lv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CASCODED NMOS MIRROR, SINKS FROM VCTRL
* A plain long nMOS in weak inversion loses 2.6 % per 100 mV of drain voltage here, so the sink is cascoded.
XNC1 ND2 ND2 ND1 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ cascode bias, keeps VCTRL above 0.4 V enough
XMN1 ND1 ND1 N1 VSS sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ four in series, 640 um2 for the mirror ratio
XMN2 N1 ND1 N2 VSS sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3 N2 ND1 N3 VSS sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4 N3 ND1 VSS VSS sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNC2 VCTRL ND2 S0 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1 S0 ND1 S1 VSS sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS2 S1 ND1 S2 VSS sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS3 S2 ND1 S3 VSS sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS4 S3 ND1 VSS VSS sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* COMPENSATION
* Cc goes to VDD, the source rail of the VCO's control device, so a supply step leaves the VCO's
* gate-source voltage in place. kt_startup pulls VCTRL down from VDD after a dead-supply ramp.
XCC1 VCTRL VDD cap_cmim w=36.6u l=36.6u   $ Cc about 10 pF in five pieces
XCC2 VCTRL VDD cap_cmim w=36.6u l=36.6u
XCC3 VCTRL VDD cap_cmim w=36.6u l=36.6u
XCC4 VCTRL VDD cap_cmim w=36.6u l=36.6u
XCC5 VCTRL VDD cap_cmim w=36.6u l=36.6u
.ends kt_comparator
