* kuttle-tick top level
.subckt kuttle_tick TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NSEL3 NSEL2 NSEL1 NSEL0 RST_N CLK WAKE VDD VSS
XCORE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PHI1 PHI2 VCTRL VDD VSS kt_core
XVCO VCTRL CLK VDD VDD VSS kt_vco
XNOV CLK PHI1 PHI2 VDD VSS kt_nonoverlap
XSU VCTRL PHI1 PHI2 VDD VSS kt_startup
XDIV CLK RST_N NSEL3 NSEL2 NSEL1 NSEL0 WAKE VDD VSS kt_divider

* WIRE ESTIMATES
CWVC VCTRL VSS 20f   $ core to VCO
CWCLK CLK VSS 20f   $ VCO to divider and non-overlap
CWP1 PHI1 VSS 10f
CWP2 PHI2 VSS 10f
.ends kuttle_tick
