# kuttle-tick datasheet

kuttle-tick is a 1 MHz wake-up clock for a wearable health patch that sleeps most of its life. It is built on IHP SG13G2 from sg13_lv devices at 1.2 V and needs no part on the board. A switched-capacitor converter is locked to an on-chip resistor, so the clock runs at f = 1/(R·Cs). R is a series composite of rsil and rhigh, whose temperature slopes cancel, and a 6-bit code on pins trims it in steps under 0.9 %. A ripple divider in standard cells gives one WAKE pulse every 2^N clocks, with N from 4 to 10 on pins.

## Block diagram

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

The comparator integrates the difference of quarter-size copies of I_OUT and I_BIAS on Cc, and VCTRL sets the current-starved ring. At lock MP1 and MP2 carry the same current, so their gate-source voltages cancel and f = 1/(R·Cs). A start-up aid pulls VCTRL down after a dead-supply ramp and lets go about eight clock periods after the ring starts.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.3 V |
| TRIM5..TRIM0 | input | trim code, 32 is untrimmed, a higher code gives a lower frequency |
| NSEL3..NSEL0 | input | wake-up interval N from 4 to 10, values below 4 act as 4 and above 10 as 10 |
| RST_N | input | divider reset, asserted low, released through a two-flop synchroniser |
| CLK | output | 1 MHz clock, full swing |
| WAKE | output | one CLK period high every 2^N periods |

A change of NSEL gives an interval of exactly the old or the new 2^N. The divider samples the pins three times on its fourth stage and takes a new code only when two successive samples agree, so pins that move a few nanoseconds apart never load a mixed code. After reset the interval is 16 periods, and the pins take effect from the fourth interval.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.1 to 1.3 V |
| Temperature | 0 to 70 C |
| Process corners judged | tt (1.2 V, 27 C), slow_cold (ss, wcs passives, 1.1 V, 0 C), fast_hot (ff, bcs passives, 1.3 V, 70 C) |

Rows stated at 27 C and 1.2 V are run at each corner's process and passives with that temperature and supply.

## Performance

All figures are from the CI run of 27 December on the commit that brings the non-overlap generator's two-inverter delay cells and sign-off at ngspice's default charge tolerance (`.ci/run` on a clean clone with an empty HOME, 8 cores, 6155 s of wall time), at chgtol 1e-14 with steps of 3 ns at most and the KLU solver. kt_core is simulated from its layout, extracted by Magic in the same run, and the VCO, the non-overlap generator and the start-up aid from their schematics. The divider is its gate-level netlist co-simulated in Icarus in every loop. Sign-off labels every row "on the schematic", since this configuration judges models, and names in its notes the cells that have no layout.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| Untrimmed f, code 32, 27 C, 1.2 V | 0.75 to 1.25 MHz | 1.066 | 0.808 | 1.468 | extracted core | missed at fast_hot |
| Trimmed f error, 27 C, 1.2 V | at most 0.6 % | 0.139 % (code 42) | 0.293 % (code 4) | 21.4 % (code 63) | extracted core | missed at fast_hot |
| Drift, largest change from the 27 C frequency over 0 to 70 C, trimmed | at most 1.0 % | 0.253 % | 0.670 % | 1.225 % | extracted core | missed at fast_hot |
| Drift at typical, largest change from the 27 C frequency (stretch) | at most 0.4 % | 0.253 % | | | extracted core | met |
| Line, 1.1 to 1.3 V, worst of 0, 27, 70 C | at most 0.4 % | 0.046 % | 0.111 % | 0.086 % | extracted core | met |
| Mismatch sigma/mean, 30 seeds | at most 1.5 % | 0.449 % | | | extracted core, 30 seeds | met |
| Start-up after a 10 us ramp | at most 150 us | 88.8 us | 113.2 us | 74.6 us | extracted core | met |
| Power, 1.2 V, 27 C, divider included | at most 6 uW | 2.258 uW | | | schematics, divider as transistors | met |
| Power (stretch) | at most 3 uW | 2.258 uW | | | schematics, divider as transistors | met |
| Largest trim step | at most 0.9 % | 0.862 % | 0.859 % | 0.870 % | schematic | met |
| Locked f at typical, code 32 | 0.90 to 1.10 MHz | 1.066 | | | extracted core | met |
| Lock at each corner's own supply and temperature, WAKE every 16 periods | locked | 1.066 MHz | 0.803 MHz | 1.449 MHz | extracted core | met |
| Overshoot after a trim step of 8 codes | at most 20 % | 7.4 % | 11.3 % | 3.9 % | extracted core | met |
| Recovery after a 0.1 V supply step, 0 C (own row) | at most 25 us | | 59.1 us | | extracted core | missed |
| Model against transistors, code 32, 0 to 70 C | at most 0.3 % | 0.083 % | 0.157 % | 0.066 % | model and extracted core | met |
| Divider bench and reset test failures | 0 | 0 | | | RTL and gate-level netlist | met |
| Divider routing and DRC violations | 0 | 0 | | | routed layout | met |
| Divider setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 18.756 ns | | | routed layout | met |
| Divider hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.058 ns | | | routed layout | met |

Power at tt splits into 1.321 uW for the bias and converter branches, 0.324 uW for the comparator, 0.115 uW for the ring, 0.122 uW for the restorer, 0.120 uW for the non-overlap generator and 0.257 uW for the divider. The divider's setup slack is set by the 20 ns bound given to RST_N and NSEL, which are asynchronous to CLK. The worst clocked path has 799 ns. The divider's DRC leaves out the density rules, which the chip's fill must meet.

## Frequency noise

The frequency noise is an estimate from small-signal .noise and .ac runs at each corner, not a simulation of noise in the running loop, since ngspice has no periodic noise analysis and its devices are silent in a transient. The comparator's and the converter's noise, with the bias branch, is referred to the converter's current at lock, the switched Cs's sampling noise (4kT·f·Cs) is added by hand, and the sum is shaped by the loop and weighted over the window. The method and what it leaves out (the ring's own noise above the loop bandwidth, flicker below 1 Hz, the sampled converter's folding) are in the design review, under "Frequency noise estimate".

| Estimate (rms) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Period jitter, the loop's share | 414 ps | 619 ps | 242 ps |
| Mean frequency over one WAKE interval, N = 4 | 400 ppm | 444 ppm | 334 ppm |
| Mean frequency over one WAKE interval, N = 10 | 94 ppm | 103 ppm | 90 ppm |
| WAKE interval length, N = 10 | 88 ns | 128 ns | 62 ns |

Source: `signoff sim signoff/kuttle_tick.toml noise` at each corner, 25 December, on the schematics of the blocks (the noise deck needs the MP2 node, which lies inside the drawn core).

## Layout

kt_core (bias, trimmed array, converter and comparator) is drawn by layout/kt_core.py from the kit's PCells. MP1 and MP2 are split into halves placed ABBA, and each trim segment of two or more units is drawn as two mirrored halves about the array centre, so a linear gradient cancels in every segment and in the fixed part. The core measures 552 by 291 um (160,840 um², the kt_core.area_um2 figure of sign-off). It passes DRC and LVS in sign-off, and our own script checks LU.b and the wide-line spacing rules on it. The VCO, the non-overlap generator and the start-up aid are not drawn yet. The divider, placed and routed by the kit's stock ORFS flow, holds 1,820 um² of cells at 37 % utilisation.

![kt_core layout](kt_core_layout.png)

## Curves

The curves are drawn by doc/plots.py from the benches' own outputs in the sign-off run named under each.

Trimmed frequency over temperature at the best code of each corner (trim bench, CI run of 27 December):

![f over temperature](f_temperature.png)

Frequency over the trim code at 27 C and 1.2 V. The points are the trim search's runs, and the lines carry the linear law of 1/f in the code through the two search codes (trim bench, CI run of 27 December):

![f over code](f_code.png)

Frequency of each period after a 10 us supply ramp from 0 V (startup bench, CI run of 27 December):

![start-up](startup.png)

Frequency of each period through 0.1 V supply steps with 10 us ramps at slow_cold process and 0 C (supply bench, CI run of 27 December):

![supply steps](supply_step.png)

Real-number model against the transistor loop at code 32 (model bench, CI run of 27 December):

![model against transistors](model.png)

## Out of reach and open

- The fast_hot corner cannot be trimmed to 1 MHz. Both passives sit at bcs there, so R·Cs is about 0.72 of its typical value, against 1.33 at slow_cold, and the 6-bit trim of 0.86 % steps spans 1.54 to 1 against the 1.82 to 1 that both corners need. Code 63 leaves 21.4 %, and the untrimmed frequency is 1.468 MHz. Drift at fast_hot follows the search to code 63 (1.225 %). Three attempts at the trim array are recorded in the record of design failures, the best about 6.6 % at fast_hot. A range pin beyond the 6-bit trim is the way out.
- Recovery after a 0.1 V supply step takes 59.1 us at slow_cold and 0 C against our own 25 us row, because the ring runs faster on a lower supply at a held control voltage. Three attempts are recorded.
- A loop run cost about 226 s of one core per 100 us at tt against a 60 s budget at chgtol 1e-15, and the CI runs of 26 and 27 December at 4e-15 took 7363 and 8147 s of wall time on 8 cores, over the 120-minute limit. With eight transistors fewer in the non-overlap generator, 5.1 fF on the restorer's R1 and R3, the KLU solver and ngspice's default of 1e-14, a tt loop run took 228 s of one core per 100 us against 324 s before, in one batch on a loaded machine, and the CI run of the figures above took 6155 s (record of design failures).
- The divider's transistor netlist runs in the power bench only with its step held to 10 ns. Every other bench co-simulates its gate-level netlist.

Each of these stands in signoff/pending with its figure.
