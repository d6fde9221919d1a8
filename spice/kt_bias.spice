* MP1 sets V_R across the trimmed resistor, I_BIAS = (VDD - VGSP) / R
.subckt kt_bias NR VDD VSS
* MP1 is two halves, drawn common-centroid with the two halves of MP2.
XMP1A NR NR VDD VDD sg13_lv_pmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ W/L 0.1 in all puts V_R near 0.49 V at 0.55 uA, 160 um2 for VGSP matching with MP2
XMP1B NR NR VDD VDD sg13_lv_pmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends kt_bias
