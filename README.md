# kuttle-tick

kuttle-tick is a 1 MHz frequency-locked wake-up clock for a wearable health patch on IHP SG13G2, built from sg13_lv devices at 1.2 V for a draw under 6 uW. A switched-capacitor converter is locked to an on-chip resistor, so the clock runs at f = 1/(R·Cs). R is a series composite of rsil and rhigh whose temperature slopes cancel, trimmed by a 6-bit code on pins. A divider in standard cells issues one wake-up pulse every 2^N clocks.

```
            TRIM5..TRIM0
                 |
  VDD -- MP1 ----+---- kt_rtrim (rsil + rhigh units) -- VSS        I_BIAS = V_R / R
          | (kt_bias)
          | I_BIAS copy
          v
     kt_comparator --VCTRL--> kt_vco (7 starved stages) --CLK--+--> kt_divider --> WAKE
          ^  (Cc, 3/5 to VDD, 2/5 to VSS)                       |
          | I_OUT copy                                          v
  VDD -- MP2 ----+---- Cs switched by PHI1/PHI2 <---- kt_nonoverlap
          (kt_f2i, C_B on the MP2 node)                          I_OUT = f · Cs · V_R
```

## Results

No whole sign-off run has finished yet, so this table is not signoff's spec/table.md of a CI run. It collects the figures of single-bench runs made on 24 December with `signoff sim` (or, where marked, the committed deck run directly with the same corner libraries and options). Every figure is from the schematic; no layout is drawn yet. Rows not listed have no figure yet and stand in signoff/pending with their reasons.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| function_tt | 0.90 to 1.10 MHz | 1.064 MHz | tt | met |
| f_untrimmed | 0.75 to 1.25 MHz | 1.064 MHz | tt | met at tt; slow_cold run stopped, fast_hot about 1.48 MHz by analysis |
| function_corners | locked | locked (0.804 MHz at slow_cold) | tt, slow_cold | the fast_hot run stopped at 124 us |
| trim_step | at most 0.9 % | 0.804 % | tt, slow_cold, fast_hot (direct) | met |
| startup | at most 150 us | 131.1 us | slow_cold | met there |
| line | under 0.4 % | 0.032 % | slow_cold, 70 C | met there; other supply runs stopped |
| stability | at most 20 % | 13.2 %, 7.9 % | tt, fast_hot | met there |


## Use

The loop at the typical corner, printing its frequency:

    make loop

The tests:

    make test

`make signoff` runs the whole sign-off. At the present run time it takes about 2 hours on 8 cores.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.3 V |
| TRIM5..TRIM0 | input | trim code, 32 is untrimmed, a higher code gives a lower frequency |
| NSEL3..NSEL0 | input | wake-up interval N from 4 to 10, values below 4 act as 4 and above 10 as 10 |
| RST_N | input | divider reset, asserted low, released through a two-flop synchroniser |
| CLK | output | 1 MHz clock, full swing |
| WAKE | output | one CLK period high every 2^N periods |

## Files

| Path | Contents |
|---|---|
| spice/ | one hand-written SPICE subcircuit a block, and gen_rtrim.py, which writes kt_rtrim.spice |
| rtl/ | the divider in SystemVerilog, its Yosys script and the netlist writer |
| benches/ | ngspice decks of the transistor rows, the trim search (trim.py), and block benches under blocks/ |
| kuttle_tick/ | the frequency extractor (freq.py), used by every bench as its post script |
| tests/ | pytest tests of the extractor, and planted faults under faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the record of design failures |

## Tools

The project needs `signoff`, the sign-off command installed on these machines, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45 with the kit's OSDI models, Yosys with the kit's standard cells, Python 3 with numpy and pytest, and make. `.ci/run` installs numpy and pytest with pip.
