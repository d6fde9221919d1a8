* The divider's input pins as their capacitance, for decks that measure the analog loop alone
* CLK drives four sg13g2_dfrbpq_1 clock pins, 2.77 fF each in the kit's typical Liberty.
.subckt kt_divider CLK RST_N NSEL3 NSEL2 NSEL1 NSEL0 WAKE VDD VSS
CCLK CLK VSS 11f
CRST RST_N VSS 3f
CN3 NSEL3 VSS 3f
CN2 NSEL2 VSS 3f
CN1 NSEL1 VSS 3f
CN0 NSEL0 VSS 3f
RWAKE WAKE VSS 1meg
.ends kt_divider
