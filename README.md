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
          ^  (Cc to VDD)        ^                               |
          |                     | pull after power-up           |
          |                kt_startup <--- PHI1/PHI2 ---+       |
          | I_OUT copy                                  |       v
  VDD -- MP2 ----+---- Cs switched by PHI1/PHI2 <---- kt_nonoverlap
          (kt_f2i, C_B to VDD)                                   I_OUT = f · Cs · V_R
```

## Results

From signoff's spec/table.md of the CI run of 24 December (`.ci/run` on a clean clone of the commit that replaced the non-overlap delay and merged the resistor array; 5403 s of wall time on 8 cores, verdict SIGNOFF OPEN). Every figure is from the schematic; no layout is drawn or extracted yet. Rows without a figure stand in signoff/pending with their reasons.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| f_untrimmed | 0.75 to 1.25 MHz | 1.4678 MHz (0.8050 to 1.4678) | fast_hot process, 27 C, 1.2 V | missed at fast_hot, pending |
| f_trimmed | at most 0.6 % | none (0.037 % at tt, 0.231 % at slow_cold) | fast_hot | not measured: the fast_hot trim run stopped, pending |
| drift | at most 1 % | none (0.287 % at tt, 0.688 % at slow_cold) | fast_hot | not measured, pending |
| line | at most 0.4 % | 0.067 % (0.013 to 0.067) | fast_hot, 0 C | met on the schematic |
| mismatch | sigma/mean at most 1.5 % | none (0.336 % over the 29 samples that ran) | tt | not measured: sample 14 stopped, pending |
| startup | at most 150 us | 131.6 us (75.4 to 131.6) | slow_cold | met on the schematic |
| power | at most 6 uW | none | tt | not measured: the deck did not finish in its 20 minutes, pending |
| trim_step | at most 0.9 % | 0.807 % (0.797 to 0.807) | fast_hot | met on the schematic |
| drift_typical (stretch) | at most 0.4 % | 0.287 % | tt | met on the schematic |
| function_tt | 0.90 to 1.10 MHz | 1.0631 MHz | tt | met on the schematic |
| function_corners | locked | locked at every corner | all three | met on the schematic |
| stability | at most 20 % | 19.5 % (7.5 to 19.5) | slow_cold | met on the schematic |
| model_agreement, divider rows | | none | | not built yet, pending |

The planted fault (swapped gates of the comparator's copy stacks) made function_tt fail in the same run.

## Use

The loop at the typical corner, printing its frequency and the WAKE check:

    make loop

The tests, which also run our own check of two kit rules on the drawn core:

    make test

| Target | What it does |
|---|---|
| `make signoff` | the whole sign-off of the clock (signoff/kuttle_tick.toml) |
| `make core-signoff` | DRC, LVS, extraction and the V_R row of the drawn core (signoff/kt_core.toml) |
| `make layout` | draws build/layout/kt_core.gds with the KLayout script |
| `make check-rules` | LU.b and the wide-line spacing on the drawn core |
| `make picture` | redraws doc/kt_core_layout.png |
| `make power` | the power deck at tt to the end, outside sign-off, which gives it 30 minutes |
| `make trim-dc-seeds` | the trim steps over 30 mismatch seeds |
| `make crossings` | each block's bench at four crossings of process, supply, temperature and passives (benches/crossings.toml) |

## Layout

kt_core (bias, trimmed array, converter and comparator) is drawn by layout/kt_core.py from the kit's PCells, with straight wires of its own in one channel below and one above the device row. MP1 and MP2 are split into halves placed ABBA. Each trim segment of two or more units is drawn as two mirrored halves about the array centre, with the one-unit segment at the centre and the four pieces of the fixed part two on each side, so a linear gradient cancels in every segment and in the fixed part. Each piece is one rsil serpentine and one rhigh bar, so the extraction holds the same devices as the schematic. The core measures 552 by 291 um.

![kt_core layout](doc/kt_core_layout.png)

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
| layout/ | the KLayout script that draws kt_core from the kit's PCells, our own check of two kit rules, and the script of the layout picture |
| benches/ | ngspice decks of the transistor rows, the trim search (trim.py), and block benches under blocks/ |
| kuttle_tick/ | the frequency extractor (freq.py), used by every bench as its post script |
| tests/ | pytest tests of the extractor and the rule check, and planted faults under faults/ |
| signoff/ | the sign-off configurations (kuttle_tick.toml for the whole clock, kt_core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the design review table and the record of design failures |

## Tools

The project needs `signoff`, the sign-off command installed on these machines, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45 with the kit's OSDI models, Yosys with the kit's standard cells, KLayout with the kit's PCells (and a Python that holds the klayout module, $PYTHON_EXE), Magic and Netgen for the extraction and LVS that signoff runs, Icarus Verilog (iverilog, and ngspice's ivlng) for the divider's co-simulation in the loop bench, Python 3 with numpy and pytest, and make. `.ci/run` installs numpy and pytest with pip.
