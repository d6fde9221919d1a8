* MP1 sets V_R across the trimmed resistor, I_BIAS = (VDD - VGSP) / R
.subckt kt_bias NR VDD VSS
XMP1 NR NR VDD VDD sg13_lv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ W/L 0.1 puts V_R near 0.49 V at 0.55 uA, 160 um2 for VGSP matching with MP2
.ends kt_bias
