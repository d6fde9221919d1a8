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

From the bench outputs and sign-off's report of the CI run of 27 December on the commit that brings the non-overlap generator's two-inverter delay cells and sign-off at ngspice's default charge tolerance (`.ci/run` on a clean clone with an empty HOME, 8 cores, 6155 s of wall time). Sign-off runs at chgtol 1e-14 with steps of 3 ns at most and the KLU solver (record of design failures). kt_core (bias, trimmed array, converter and comparator) was simulated from its layout, drawn and extracted by Magic in the same run, in the loop, trim, supply, mismatch, start-up, stability and model benches; the VCO, the non-overlap generator and the start-up aid from their schematics. The divider is its gate-level netlist co-simulated in Icarus in every loop; the power bench runs the loop with it that way, on the schematics of kt_core's blocks so that each has its own supply, then the divider's transistor netlist alone, clocked by that loop's CLK, and adds the two (benches/power.py). Sign-off labels every row "on the schematic" because this configuration judges models; its notes name the cells simulated with no layout. The run ended SIGNOFF PASS for kt_core and SIGNOFF OPEN for the clock, with every failure on the pending list, and each of the four planted faults was caught by its row. Rows that are missed stand in signoff/pending with their reasons. The datasheet (doc/datasheet.md) gives every row at every corner, the noise estimate and the main curves.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| f_untrimmed | 0.75 to 1.25 MHz | 1.468 MHz (0.808 at slow_cold, 1.066 at tt) | fast_hot process, 27 C, 1.2 V | missed at fast_hot, pending |
| f_trimmed | at most 0.6 % | 21.4 % at code 63 (0.139 % at tt, code 42; 0.293 % at slow_cold, code 4) | fast_hot | missed at fast_hot, pending |
| drift | at most 1 % from the 27 C frequency | 1.225 % (0.253 % at tt, 0.670 % at slow_cold) | fast_hot | missed at fast_hot, pending |
| line | at most 0.4 % | 0.111 % (0.005 to 0.111, nine runs) | slow_cold, 0 C | met |
| mismatch | sigma/mean at most 1.5 % | 0.449 %, 30 of 30 samples | tt | met |
| startup | at most 150 us | 113.2 us (74.6 to 113.2) | slow_cold | met |
| power | at most 6 uW | 2.258 uW (divider 0.257, bias and converter 1.321, comparator 0.324) | tt | met |
| power_low (stretch) | at most 3 uW | 2.258 uW | tt | met |
| trim_step | at most 0.9 % | 0.870 % (0.859 to 0.870) | fast_hot | met |
| drift_typical (stretch) | at most 0.4 % from the 27 C frequency | 0.253 % | tt | met |
| function_tt | 0.90 to 1.10 MHz | 1.066 MHz | tt | met |
| function_corners | locked, WAKE every 16 periods | locked at every corner | all three | met |
| stability | at most 20 % | 11.3 % (3.9 to 11.3) | slow_cold | met |
| supply_step (own row) | at most 25 us | 59.1 us | slow_cold, 0 C | missed, pending |
| model_agreement | at most 0.3 % | 0.157 % (0.066 to 0.157) | slow_cold | met |
| divider_bench | 0 failures | 0, bench and reset test on the RTL and the gate-level netlist | tt | met |
| divider_route | 0 violations | 0 routing, antenna and DRC violations | routed divider, the flow's KLayout deck without density rules | met |
| divider_setup | at least 0 ns | 18.756 ns (19.366 at fast) | slow Liberty, 5 % derate, the 20 ns bound on the asynchronous inputs | met |
| divider_hold | at least 0 ns | 0.058 ns (0.291 at slow) | fast Liberty, 5 % derate, stage 8's toggle path | met |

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
| `make power` | the power bench at tt, with a figure for each block's supply |
| `make model` | the model bench at tt: block runs, the fit, the real-number model in Icarus and the transistor loop at 0, 27, 50 and 70 C |
| `make noise` | the frequency noise estimate at tt from .noise, over one period and one WAKE interval (build/noise.log) |
| `make trim-dc-seeds` | the trim steps over 30 mismatch seeds |
| `make flow` | the divider through the kit's stock ORFS flow on two threads, printing its routing and DRC violations and its worst setup and hold slack over the slow and fast corners (results in build/flow) |
| `make crossings` | each block's bench at four crossings of process, supply, temperature and passives (benches/crossings.toml) |

## Layout

kt_core (bias, trimmed array, converter and comparator) is drawn by layout/kt_core.py from the kit's PCells, with straight wires of its own in one channel below and one above the device row. MP1 and MP2 are split into halves placed ABBA. Each trim segment of two or more units is drawn as two mirrored halves about the array centre, with the one-unit segment at the centre and the four pieces of the fixed part two on each side, so a linear gradient cancels in every segment and in the fixed part. Each piece is one rsil serpentine and one rhigh bar, so the extraction holds the same devices as the schematic. The core measures 552 by 291 um.

![kt_core layout](doc/kt_core_layout.png)

## Model

rtl/kuttle_tick_model.sv is a real-number model of the loop that produces CLK edges, updated once a half period. It solves MP1 on the trimmed resistor R(code, T), draws f·Cs·V(NC) from the MP2 node on C_B, integrates KM times the difference of the two copies on Cc, and runs the VCO from VDD - VCTRL with its clamp and its speed-up on a lower supply. A start-up aid holds VCTRL down for the first clock periods after a dead supply. Its defaults are the fit at tt. The model bench (benches/model.py) repeats the fit at each corner from block runs: MP1 on the array in DC, the drawn kt_core on clean phases at two clock frequencies with VCTRL held, and the VCO over VCTRL. It then runs the model in Icarus and the transistor loop at code 32 over 0, 27, 50 and 70 C, and prints the largest difference as f_err_pct with the fitted parameters.

## Divider bench

The divider's bench (benches/divider_bench.sv) clocks kt_divider from the real-number model at code 32, and counts CLK periods rather than time, since the model's period moves through its start-up. It walks NSEL through every code from 0 to 15, pulses RST_N at every phase of a 32-period count with its edges at several points between CLK edges, changes NSEL at every phase, and moves NSEL one pin at a time, 3 ns apart, across each sampling edge of the old interval in changes between 7 and 8. Every interval must be exactly 2^N of the code that the sampling rule in the RTL gives at that point, and WAKE must be one period wide. The reset test (benches/divider_reset.sv) starts with every flop unknown and fails on any X or Z on WAKE once the release has settled. benches/divider.py runs both on the RTL and on the gate-level netlist with the kit's cell models, and prints the sum of their failures.

The kit's cell models have no delays, and Icarus does not run their timing checks, so the gate-level runs judge the netlist's logic and event order but not its timing.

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
| rtl/ | the divider in SystemVerilog, its Yosys script and the netlist writer, and the clock's real-number model (kuttle_tick_model.sv) |
| layout/ | the KLayout script that draws kt_core from the kit's PCells, our own check of two kit rules, and the script of the layout picture |
| benches/ | ngspice decks of the transistor rows, the trim search (trim.py), the model bench (model.py), the divider's self-checking Icarus bench and reset test (divider.py), and block benches under blocks/ |
| kuttle_tick/ | the frequency extractor (freq.py), used by every bench as its post script, the model's fit from block runs (model_fit.py), and the noise arithmetic (noise.py), the noise bench's post script |
| tests/ | pytest tests of the extractor, the model's fit, the noise arithmetic, the flow's report readers, the divider bench's log reader and the rule check, their inputs under cases/, and planted faults under faults/ |
| flow/ | the divider's ORFS configuration and SDC, its timing script for one corner, and run.py, which runs the flow and reads its reports |
| signoff/ | the sign-off configurations (kuttle_tick.toml for the whole clock, kt_core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the design review table and the record of design failures |

## Tools

The project needs `signoff`, the sign-off command installed on these machines, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45 with the kit's OSDI models, Yosys with the kit's standard cells, KLayout with the kit's PCells (and a Python that holds the klayout module, $PYTHON_EXE), Magic and Netgen for the extraction and LVS that signoff runs, Icarus Verilog (iverilog, and ngspice's ivlng) for the divider's co-simulation in the loop bench, OpenROAD and ORFS (named by $FLOW_HOME) for the divider's flow, Python 3 with numpy and pytest, and make. `.ci/run` installs numpy and pytest with pip.
