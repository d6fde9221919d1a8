* Bias, trimmed resistor, converter and comparator, the block that is drawn
.subckt kt_core TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PHI1 PHI2 VCTRL VDD VSS
XBIAS NR VDD VSS kt_bias
XRTRIM NR TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS kt_rtrim
XF2I PHI1 PHI2 NR NC VDD VSS kt_f2i
XCMP NR NC VCTRL VDD VSS kt_comparator
.ends kt_core
