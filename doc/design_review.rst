Design review
=============

The plan was reviewed before any circuit was designed. Findings DR-1 to DR-12 come from that review and were folded into the plan before the first circuit. Cases R2-1 to R2-4 come from a second reading of the plan. Findings CR-1 to CR-3 come from a review of one change to the plan made while the loop was built (a capacitive preset of VCTRL and of the MP2 node for start-up, and a cascoded comparator sink). That review was given only the specification and the changed plan, worked by hand and with a few device runs, and did not simulate the loop. Findings RV-1 to RV-4 come from a review of the revision made after the first loop was signed off at typical.

The "Covered by" column names the bench or run that holds each case. Figures from runs are in the section below the table, each with the run that made it. A case whose bench is not built yet is marked so, and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Mismatch samples started from the nominal lock cannot give 50 locked cycles in 60, because each sample's own lock lies about 3 % away.
     - Blocker
     - The mismatch deck lets each sample re-lock and measures the last 60 periods, which must all lie within 1 % of their mean. The extractor fails a sample with fewer than 50 locked cycles.
     - mismatch bench (30 seeds at tt), extractor tests
   * - DR-2
     - Start-up at slow_cold takes 130 to 260 us with VCTRL starting at VDD and an unclamped VCO.
     - Major
     - VCO clamp near 3 MHz, and a capacitive preset of VCTRL and of the MP2 node (split Cc and C_B, see CR-1).
     - startup bench at every corner, prints settle_us and vctrl_10us
   * - DR-3
     - A fixed window falls inside the re-lock after a supply or trim change, and a deck started from a failed operating point starts from an arbitrary state.
     - Major
     - Every transient starts with uic from a dead supply or stated node voltages, settles before its window, and the extractor checks lock over the whole window.
     - supply and trim benches, per-period files (periods.csv) in each run folder
   * - DR-4
     - Trim steps at the binary carries exceed 0.9 % with plain bypass switches.
     - Major
     - Every code has one switch in series per segment, units with 11 um2 of rhigh, Rlsb 0.80 % of R0, step_pct taken from R = V_R / I_BIAS.
     - trim_dc bench at every corner, prints the steps at the carries 3-4, 7-8, 15-16 and 31-32
   * - DR-5
     - The run count and CPU time of CI were not budgeted.
     - Major
     - The count is in the plan. The first loop runs were timed and are far over the 60 s budget (see below).
     - timing runs below, signoff log of each CI run
   * - DR-6
     - sw1 loses its drive at slow_cold, so Cs ends short of the MP2 node.
     - Major
     - V_R near 0.4 V at slow_cold and a 0.5 um sw1. The residual is a tracking lag of the moving MP2 node, 0.08 to 0.11 %, not a settling error.
     - f2i block bench (blk_f2i) at slow_cold, 1.1 and 1.3 V
   * - DR-7
     - Switch leakage at 70 C lowers f by 0.15 to 0.3 %.
     - Major
     - An off nMOS of the switches' total width on the MP1 node, sw2 at minimum width, LSB trim group at VSS.
     - f2i block bench at fast_hot, clock stopped in each phase
   * - DR-8
     - The power budget left out the restorer and undercounted the divider.
     - Major
     - Ripple count with one flop on CLK, starved restorer, one supply source a block in the power deck.
     - power bench, one figure per budget line
   * - DR-9
     - C_B above about 12 pF puts its pole under 3 f_u.
     - Minor
     - C_B 10 pF.
     - stability bench at tt and fast_hot
   * - DR-10
     - Narrow mirror devices and 0.5 um rhigh raise the mismatch sigma.
     - Minor
     - Mirror devices 4 um wide by repeated instances, 2.2 um wide rhigh.
     - mismatch bench
   * - DR-11
     - An NSEL change near a CLK edge can load a mixed code.
     - Minor
     - NSEL is taken as a whole only at an interval boundary (see R2-4).
     - divider bench in Icarus (benches/divider_bench.sv) on the RTL and the gate-level netlist, divider_bench row
   * - DR-12
     - Arithmetic slips in the plan.
     - Minor
     - Corrected in the plan. R(63) here is 1.07 Mohm at tt.
     - trim_dc bench
   * - R2-1
     - The divider is loaded from the real CLK in no bench, so a slow CLK edge that makes the first flop miss a count, or a power deck that leaves RST_N low, passes every row.
     - Major
     - The loop bench, at every corner, co-simulates the divider's gate-level netlist on the real CLK through d_cosim at N = 4 with RST_N released, and prints locked = 1 only when WAKE pulses are 16 periods apart and one period wide. The power bench holds RST_N released and N = 4 too, and counts its figures only when WAKE comes every 16 periods, one period wide, both in its first run (the co-simulated netlist on the loop's CLK) and in its second (the transistor netlist on that CLK, replayed).
     - loop bench at every corner; power bench at tt (benches/power.py)
   * - R2-2
     - line_pct read as the largest deviation from the 1.2 V frequency passes twice the allowed supply sensitivity.
     - Major
     - line_pct is 100 x (highest - lowest of the three plateau frequencies) / f(1.2 V).
     - extractor tests with deviations of opposite sign in both orders (tests/test_freq.py)
   * - R2-3
     - Rows that must hold on the extracted layout (f_untrimmed, f_trimmed, drift, line) can be closed on the schematic.
     - Major
     - kt_core is drawn, and its configuration of kind analog requires zero DRC errors and an LVS match. The clock's configuration gives kt_core its layout, so every bench that holds it (loop, trim, supply, mismatch, startup and stability) simulates the netlist extracted in the same CI run.
     - signoff/kt_core.toml, and the loop, trim and supply benches
   * - R2-4
     - NSEL pins that change with skew can load a mixed code (0111 to 1000 taken as 0000 or 1111).
     - Major
     - The divider samples NSEL and accepts a code only when two successive samples agree, and applies it at an interval boundary.
     - rtl/kt_divider.sv; the divider bench moves the pins one at a time, 3 ns apart, across each sampling edge in changes between 7 and 8 (divider_bench row, and the planted fault self_compared_sample)
   * - CR-1
     - With the preset, start-up at slow_cold is not shown under 105 us; the preset leaves VDD - VCTRL at 0.37 V against about 0.45 V at lock there, and the MP2 node starts above V_R.
     - Major
     - Three fifths of Cc to VDD rather than two thirds, as the review suggested. This split was later replaced by Cc and C_B wholly on VDD with a start-up aid of their own (RV-2). Start-up at slow_cold is 113.3 us in the CI run of 25 December, inside the 150 us row and above the plan's 105 us.
     - startup bench at slow_cold
   * - CR-2
     - The supply deck, at 8 tau of settling on each plateau, is several times longer than the CI budget counts.
     - Major
     - Not shortened. The deck keeps the three plateaus that its row names, now 620 us in all, since the loop at slow_cold and 70 C needs about 130 us to lock and 110 us to settle after a plateau change (DR-3 below). The CPU time is reported plainly.
     - supply bench, CI wall time
   * - CR-3
     - A four-device nMOS stack sits in moderate inversion, and its mismatch (0.75 % over 400 seeds) exceeds the mirror budget. The review also stated that the kit's MOS models are valid only up to L = 10 um, which was not found in the model or PCell files read here.
     - Minor
     - Not changed yet. Sixteen 4 um by 10 um devices a side would give 0.25 %.
     - mismatch bench
   * - RV-1
     - Centring the trim range by moving every code 2.5 % faster puts the untrimmed tt frequency at 1.09 MHz or more, against function_tt's 1.10 MHz, while extracted wiring on Cs (about 2 %) leaves slow_cold with no code low enough.
     - Major
     - 116 fixed units, so that Rlsb is 0.86 % of R0, and Cs drawn 25.95 um square, which takes half of its 31 fF of extracted wiring off. On the extracted core f at tt and code 32 is 1.068 MHz (signoff sim loop, 24 December). The best code at slow_cold is 5 on the schematic with Cs at 26.14 um, and 4 on the extracted core (trim search, CI run of 25 December).
     - trim search and loop bench at every corner, on the extracted core
   * - RV-2
     - The split Cc and C_B turn a 0.1 V supply step at slow_cold and 0 C into a 20 % dip and an 80 us re-lock.
     - Major
     - Cc and C_B returned to VDD, start-up given its own aid (kt_startup), and the project's own row supply_step (at most 25 us to within 1 %). The runs show a second cause that the review did not name: at a held gate-source voltage the ring runs 17 % faster for 0.1 V less supply, so the row is still missed.
     - supply bench at slow_cold and 0 C (supply_step row); attempts in the record of design failures
   * - RV-3
     - A short preset list with uic cannot start a mismatch sample at lock: the array nodes start at 0 V, or a fast ramp lifts VCTRL far from lock.
     - Blocker
     - The mismatch deck sets VCTRL, the MP1 and MP2 nodes, one ring node and the start-up node by .ic without uic. Its post script fails a sample whose operating point fell back to a transient one, or whose VCTRL is more than 1 mV from its set value 1 us into the run.
     - mismatch bench (op_converged and held_error_mv of every sample), extractor tests
   * - RV-4
     - A preset cannot shorten runs that start away from their own lock point, so the cost per simulated microsecond is what holds CI to its budget.
     - Major
     - Only the mismatch bench starts from the nominal lock. Every other bench keeps its settling segment, and the cost of a loop run is recorded against 60 s of one core per 100 us.
     - CPU times in the record of design failures, CI wall time

Runs
----

Each figure below names the run that made it. Runs marked "direct" were plain ngspice runs of the committed deck with the kit's corner libraries, the corner's supply and temperature, and the sign-off options, outside signoff.

DR-4, trim steps (trim_dc deck, direct, 23 December)

.. list-table::
   :header-rows: 1

   * - Corner
     - step_pct
     - 3 to 4
     - 7 to 8
     - 15 to 16
     - 31 to 32
     - R(32), kohm
   * - tt
     - 0.800
     - 0.780
     - 0.754
     - 0.707
     - 0.628
     - 892.4
   * - slow_cold (ss, wcs, 1.1 V, 0 C)
     - 0.800
     - 0.780
     - 0.755
     - 0.710
     - 0.633
     - 1078.6
   * - fast_hot (ff, bcs, 1.3 V, 70 C)
     - 0.804
     - 0.777
     - 0.743
     - 0.679
     - 0.566
     - 717.3
   * - ss, bcs, 1.1 V, 70 C
     - 0.799
     - 0.779
     - 0.754
     - 0.708
     - 0.630
     - 717.9

The largest step is always the one from code 0 to 1, because R grows linearly with the code.

The table above is from the array of single units. With the merged array (one rsil serpentine and one rhigh bar a piece), signoff sim trim_dc on 24 December gave step_pct 0.800, 0.797 and 0.807 %, and 0.628, 0.641 and 0.555 % at the 31 to 32 carry, at tt, slow_cold and fast_hot.

With 116 fixed units and the smaller Cs (RV-1), `make trim-dc-seeds` on 24 December gave step_pct 0.862, 0.859 and 0.870 % at tt, slow_cold and fast_hot. Its 30 mismatch seeds, which signoff draws at tt, gave:

.. list-table::
   :header-rows: 1

   * - Step
     - Lowest, %
     - Highest, %
     - Sigma, %
   * - largest (0 to 1)
     - 0.860
     - 0.885
     - 0.007
   * - 3 to 4
     - 0.766
     - 0.859
     - 0.022
   * - 7 to 8
     - 0.752
     - 0.860
     - 0.027
   * - 15 to 16
     - 0.655
     - 0.783
     - 0.032
   * - 31 to 32
     - 0.576
     - 0.735
     - 0.039

Every seed keeps each step under the 0.9 % of the specification.

DR-6, V(Cs) against the MP2 node at the end of PHI1 (blk_f2i deck, direct, clocked at 0.79 MHz through 2 kohm)

- slow_cold, 1.1 V: Cs ends 0.107 % short of the MP2 node (0.3946 V).
- slow_cold, 1.3 V: 0.084 % short (0.5389 V).
- tt: 0.079 % short (0.5130 V).

The shortfall is the lag of Cs behind the MP2 node, which is still recovering from the charge sharing while PHI1 is high (about 13 ns of Ron·Cs at slow_cold). It exceeds the plan's 0.02 %. Its change over the supply range, 0.023 %, is what enters the line row.

DR-7, switch leakage with the clock stopped (blk_f2i deck, direct, fast_hot, 70 C)

- PHI1 held high: 0.263 nA drawn from the MP2 node (sw2 off).
- PHI2 held high: 0.444 nA (sw1 off).
- The dummy on the MP1 node draws 0.261 nA, against a mean of 0.353 nA from the switches. The residual, 0.09 nA, is 0.012 % of I_BIAS there.

The same deck at slow_cold returned 15.7 and 10.5 nA, which no leakage path at 0 C can carry. Those two operating points were not trusted, and the cause was not found.

DR-5, CPU time

- 185 us loop runs, the committed loop deck with the sign-off options (second-order gear, reltol 1e-4, a 1e12 ohm shunt, chgtol 1e-15), after the new non-overlap generator and the merged array (direct runs, 24 December): 302 s of one core at tt, 209 s at slow_cold process at 27 C and 1.2 V, 196 s at slow_cold, 432 s at fast_hot process at 27 C and 1.2 V, and 426 s at fast_hot. That is 106 to 233 s per 100 us against the budget of 60 s, still over by a factor of 1.8 to 3.9. Before these changes the same deck took 497 s at tt.
- The power deck with the divider at first order ran at about 28 s per us (see the design failures), too long for sign-off. The power bench now runs the loop with the divider co-simulated, then the divider's transistors alone on the loop's CLK: 717 s of one core at tt, 2.2496 uW (signoff sim, 25 December, with other runs of ours on the machine).
- The whole CI run (`.ci/run` on a clean clone, 24 December) took 5403 s of wall time on 8 cores: under the 120-minute limit, three times the 30-minute aim. The supply deck (9 runs of 620 us), the 30 mismatch samples and the trim search (8 loop runs a corner) make most of it.
- 26 December: at chgtol 1e-15 the whole CI run took 9083 s, over the 120-minute limit. At ngspice's default of 1e-14, with every deck's step held to 3 ns, it took 4772 s, but three runs stopped at the restorer's second stage. Sign-off then ran at 4e-15 with 3 ns steps, about 1.4 times faster than 1e-15 on a 30 us tt loop; with the restorer's capacitor on R1 its CI runs took 7363 and 8147 s with no stop, still over the limit (record of design failures, "Long steps into the restorer stopped runs at the default charge tolerance").
- 27 December: every transistor is evaluated at every Newton iteration, and the iterations sit at the edges, not at the ring's 3 ns steps. With the non-overlap generator's delay cells cut to two inverters, the KLU solver, 5.1 fF on the restorer's R3 and sign-off back at 1e-14 with 3 ns steps (84 stop-test runs of 100 us without a stop), a tt loop run with the divider's pins took 228 s of one core for 100 us against 324 s before, in one batch on a loaded machine (record of design failures, "Cost of a loop run", attempt 7).

Loop at tt (signoff sim loop --corner tt, 24 December)

- f = 1.0641 MHz, locked, so function_tt and f_untrimmed are met at tt on the schematic.
- The same deck with the planted fault (tests/faults/swapped_copy_gates.patch applied to a copy) printed locked = 0 and no frequency: the VCO ran to a rail and no period fell in the window.

DR-2, start-up (signoff sim startup at each corner, 24 December, with the inverter-chain non-overlap generator and the merged array)

- settle_us = 94.4 us at tt, 131.6 us at slow_cold and 75.4 us at fast_hot, against the 150 us row, so the row is met on the schematic, but the plan's 105 us target is not met at slow_cold. VCTRL is 0.718, 0.658 and 0.777 V at 10 us, the end of the supply ramp, which is the capacitive preset at work.

DR-3, supply plateaus

- Per-period frequency at slow_cold and 0 C (sign-off run of 24 December, the 500 us deck): 0.7977 MHz at 149 us and 0.7989 MHz at 174 us on the 1.2 V plateau; after the step to 1.1 V at 180 to 190 us it fell to 0.635 MHz, overshot to 0.827 MHz at 230 us, and was within 0.2 % at 270 us and settled at 300 us; after the step to 1.3 V at 340 to 350 us it rose to 1.050 MHz, fell to 0.721 MHz at 370 us, and was within 0.5 % at 430 us and settled at 460 us.
- In that run the 1.2 V window of the 70 C run (from 105 us) fell inside the lock, which is near 130 us there, and the run was void. The plateaus are now 220, 200 and 200 us long, with windows 115 us after each ramp. With them, slow_cold at 70 C gave 0.80906, 0.80916 and 0.80906 MHz, line_pct = 0.013 % (signoff sim, 24 December).
- The other eight runs of that sign-off run, with the 500 us deck, gave line_pct from 0.028 % (tt, 70 C) to 0.260 % (slow_cold, 0 C). In the CI run of 24 December, with the committed 620 us deck, line_pct ranged from 0.013 % (slow_cold, 70 C) to 0.067 % (fast_hot, 0 C).

DR-9, stability (signoff sim stability, 24 December, the step now at 170 us)

- tt: 12.2 % overshoot after the step from code 32 to 40, against 20 %.
- slow_cold: 19.5 %, close to the limit. With the step at 110 us the same corner printed 103 %, because the loop there was still settling into lock when the code changed; the step now waits until 170 us.
- fast_hot: 7.5 %.

Trim search (signoff sim trim at each corner, 24 December)

- tt: code 42, 0.99964 MHz, f_err_pct 0.037 %; 0.99677, 1.00025 and 0.99922 MHz at 0, 50 and 70 C, drift_pct 0.287 %.
- slow_cold: code 1, 1.0023 MHz, f_err_pct 0.231 %; 0.99541, 1.00621 and 1.00814 MHz at 0, 50 and 70 C, drift_pct 0.688 %.
- fast_hot: code 63 gives 1.2269 MHz, the end of the trim range; the run for code 63 at 50 C stopped with "timestep too small" at 19.7 us, so the bench printed no figure there.

Loop at each corner (sign-off run of 24 December)

- 1.0631 MHz at tt, 0.8050 MHz at slow_cold process and 1.4678 MHz at fast_hot process, both at 27 C and 1.2 V, each locked. At each corner's own supply and temperature the loop locked at 0.8008 MHz (slow_cold) and 1.4485 MHz (fast_hot) (direct runs).

Loop at tt, earlier direct run (loop deck, 24 December)

- f = 1.0645 MHz over 103 locked cycles, lock (every later period within 1 % of the final one) at 63 us after a 2 us ramp from a dead supply.
- The loop at slow_cold (ss, wcs, 27 C, 1.2 V) settled at 98 us, leaving only 47 periods in the first window (100 to 160 us). The loop, mismatch and stability decks now run to 185 us or more with their window from 110 us.

RV-1 and R2-3, the drawn core (signoff run signoff/kt_core.toml and signoff extract, 24 December)

- DRC zero errors and an LVS match, and the planted layout fault (the gate stub of every long-channel MOS drawn to its source track) fails LVS.
- Area 160,841 um2, 5,096 fF of wiring capacitance in all, of which 30.7 fF on the Cs node and 208 fF on the MP2 node.
- The extraction holds 15 rsil and 15 rhigh devices, as the schematic does. A first drawing with every rsil unit as its own leg extracted 179 rsil devices, and a loop run on it took 3.4 times the CPU of the schematic run.
- Our own check of LU.b and of the wide-line spacing (`make check-rules`) finds no violation.

RV-3, mismatch from the nominal lock (signoff sim mismatch --samples 2, 24 December)

- Both operating points converged by source stepping after gmin stepping failed, VCTRL was 0.08 and 0.13 mV from its set value 1 us into the run, and both samples were within 1 % of their own lock by 26.7 us.


Crossings (signoff sim benches/crossings.toml, 24 December, and the divider and start-up benches on 25 December; `make crossings` runs the same benches)

Each block's shortest bench ran once at four crossings: ss_1v1_0c (ss, wcs passives, 1.1 V, 0 C), ff_1v1_70c (ff, bcs passives, 1.1 V, 70 C), ss_bcs_1v1_70c (ss with bcs passives, 1.1 V, 70 C) and ff_wcs_1v3_0c (ff with wcs passives, 1.3 V, 0 C). Each process sits at its own corner's supply in the last two.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_1v1_0c
     - ff_1v1_70c
     - ss_bcs_1v1_70c
     - ff_wcs_1v3_0c
   * - core_dc, V_R at code 32 (kt_core row 0.35 to 0.65 V)
     - 0.412 V
     - 0.434 V
     - 0.361 V
     - 0.642 V
   * - core_dc, kt_core supply current
     - 0.473 uA
     - 0.755 uA
     - 0.628 uA
     - 0.739 uA
   * - blk_f2i, Cs short of the MP2 node at the end of PHI1
     - 0.152 %
     - 0.100 %
     - 0.120 %
     - 0.100 %
   * - blk_f2i, switch leakage with PHI1 / PHI2 held high
     - 0.011 / 0.009 nA
     - 0.252 / 0.402 nA
     - 0.013 / 0.015 nA
     - 0.023 / 0.032 nA
   * - blk_vco, VCTRL at 1 MHz
     - 0.530 V
     - 0.660 V
     - 0.544 V
     - 0.820 V
   * - blk_vco, highest frequency
     - 2.86 MHz
     - 2.14 MHz
     - 2.27 MHz
     - 2.96 MHz
   * - blk_vco, first CLK edge after power-up
     - 16.4 us
     - 12.8 us
     - 23.2 us
     - 13.6 us
   * - blk_nonoverlap, gaps PHI1 to PHI2 / PHI2 to PHI1, delay cells of two inverters (signoff sim, 27 December)
     - 4.85 / 4.85 ns
     - 4.48 / 4.49 ns
     - 5.66 / 5.66 ns
     - 2.95 / 2.95 ns
   * - blk_divider, from its operating point, step held to 10 ns (signoff sim, 25 December)
     - 16 periods, 1 period wide, 0.169 uW
     - 16 periods, 1 period wide, 0.710 uW
     - 16 periods, 1 period wide, 0.180 uW
     - 16 periods, 1 period wide, 0.474 uW
   * - startup, settling within 1 % from a dead supply (limit 150 us; signoff sim, 25 December, kt_core schematic)
     - 112.3 us
     - 125.6 us
     - 114.4 us
     - 88.6 us

Every analog block works at every crossing: the VCO covers 1 MHz and reaches at least 2.1 MHz, and V_R stays inside its row, though within 0.011 V of the lower limit with bcs passives on slow transistors and within 0.008 V of the upper one with wcs passives on fast transistors. The first divider runs at the crossings (24 December) used a trial deck with 10 fF on each input pin at second order, and stopped with "timestep too small" at ss_1v1_0c (34.5 us), ff_1v1_70c (4.0 us) and ss_bcs_1v1_70c (31.5 us). The committed block bench, which starts from its operating point and holds its step to 10 ns, ran to the end at all four (design failures, "The divider netlist stops second-order runs"); the cause of the stops stands under convergence on the pending list. The start-up bench, the only bench of kt_startup, is a whole-loop run; it settled within the 150 us row at every crossing, slowest fast and hot at low supply (125.6 us).

Frequency noise estimate
------------------------

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the frequency noise below is an estimate from small-signal .noise and .ac runs. It is not a simulation of noise in the running loop, and every figure here should be read that way.

The noise deck (benches/noise.sp, bench ``noise``) holds the comparator's inputs at their lock point with the real bias branch (kt_bias and kt_rtrim at code 32, the kit's rsil and rhigh) and the converter with its clock stopped. In place of the switched Cs it draws a plain resistor REQ of 1/(f·Cs) from the MP2 node. REQ is the converter's DC equivalent for this estimate only. The kit has no device for it, and it is made noiseless because the switched Cs's own noise is added by hand. The control section sets REQ so that the comparator's net output is below 0.05 pA, and holds VCTRL at its lock value through a noiseless 10 Gohm resistor. The same deck times the VCO alone on two control plateaus 50 mV apart for K_vco and the lock value of VCTRL, and measures Cs at the corner.

The arithmetic is in kuttle_tick/noise.py, the bench's post script.

- The comparator's output noise is referred to a current drawn beside REQ. At lock a relative change of that current is the same relative change of f, so S_y = S_I / I_OUT² below the loop bandwidth.
- Each period leaves two independent kT/C samples on Cs, as sw2 and then sw1 open, so the charge drawn from the MP2 node varies by 2kT·Cs a period. Its current noise is S_Cs = 2f·(2kT·Cs) = 4kT·f·Cs, the thermal noise of REQ, white up to f/2. It is added to S_I.
- The loop gain is L = K_vco·(I_OUT/f)·H, where H is the .ac transimpedance from that current to VCTRL, with Cc and the MP2 node's pole in it. S_y is shaped by the square of the magnitude of L/(1+L).
- The mean of y over a window T has the variance of S_y weighted by sinc²(πFT). We take T = 2^N/f for the WAKE interval and T = 1/f for the period jitter, and also give the Allan deviation at T, whose weight 2·sin⁴(πFT)/(πFT)² needs no lower bound for flicker noise.

We integrate from 1 Hz to f/2. Below 1 Hz the frequency moves so slowly that even the 1 ms interval at N = 10 sees it as a fixed offset, which is drift and trim error, and the drift and f_trimmed rows budget it. The figure from 0.1 Hz shows how little the choice moves the result. Above f/2 the converter's sampling folds the spectrum, so the DC model no longer holds. Above the loop's unity gain the shaping falls by 20 dB a decade, so that band adds little.

Figures (signoff sim noise at each corner, 25 December, sign-off options, the schematics of the blocks; `make noise` runs the tt case)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - f of the DC model, 1/(REQ·Cs)
     - 1.101 MHz
     - 0.828 MHz
     - 1.500 MHz
   * - I_OUT at lock
     - 0.555 uA
     - 0.381 uA
     - 0.788 uA
   * - K_vco, 50 mV secant
     - 9.15 MHz/V
     - 8.80 MHz/V
     - 7.84 MHz/V
   * - Loop unity gain, phase margin
     - 12.1 kHz, 64.7 deg
     - 9.9 kHz, 65.8 deg
     - 11.4 kHz, 68.9 deg
   * - S_I at 10 kHz, devices (i_noise_pa_rthz_10khz)
     - 1.56 pA/√Hz
     - 1.34 pA/√Hz
     - 1.86 pA/√Hz
   * - S_Cs, by hand (sampling_noise_pa_rthz)
     - 0.136 pA/√Hz
     - 0.118 pA/√Hz
     - 0.161 pA/√Hz
   * - df/f at 10 kHz, open loop
     - 2.82 ppm/√Hz
     - 3.54 ppm/√Hz
     - 2.37 ppm/√Hz
   * - Period jitter, rms (period_jitter_ps)
     - 414 ps
     - 619 ps
     - 242 ps
   * - N = 4, mean f over the interval, rms (noise_ppm_rms_n4)
     - 400 ppm
     - 444 ppm
     - 334 ppm
   * - N = 4, interval length error, rms
     - 5.8 ns
     - 8.6 ns
     - 3.6 ns
   * - N = 4, Allan deviation
     - 302 ppm
     - 346 ppm
     - 211 ppm
   * - N = 10, mean f over the interval, rms (noise_ppm_rms_n10)
     - 94.2 ppm
     - 103.2 ppm
     - 90.3 ppm
   * - N = 10, the same from 0.1 Hz
     - 103.1 ppm
     - 113.7 ppm
     - 98.1 ppm
   * - N = 10, interval length error, rms
     - 87.6 ns
     - 127.6 ns
     - 61.6 ns
   * - N = 10, Allan deviation
     - 72.7 ppm
     - 79.5 ppm
     - 70.2 ppm

The DC model's frequency lies 3 % above the loop's 1.068 MHz at tt, because it leaves out the wiring on Cs and its settling. Times and the period jitter scale with it.

K_vco here is a secant over 50 mV, not the slope at lock, so the unity gain is approximate. The N = 10 window passes little above 1 kHz, where the shaping is 1, so its figures hardly depend on it. The N = 4 window and the period jitter reach past the unity gain and do. Rerunning the post script on the tt files with K_vco scaled by hand gave:

.. list-table::
   :header-rows: 1

   * - K_vco
     - Unity gain
     - Phase margin
     - Period jitter
     - N = 4, mean
     - N = 10, mean
   * - half
     - 6.2 kHz
     - 76.9 deg
     - 280 ps
     - 290 ppm
     - 93.7 ppm
   * - as run, 9.15 MHz/V
     - 12.1 kHz
     - 64.7 deg
     - 414 ps
     - 400 ppm
     - 94.2 ppm
   * - twice
     - 22.2 kHz
     - 45.2 deg
     - 665 ps
     - 561 ppm
     - 94.4 ppm

Where the noise comes from at tt (the deck that signoff sim wrote at tt, run directly with per-device noise summaries, 25 December), referred to I_OUT:

.. list-table::
   :header-rows: 1

   * - Source
     - 1 Hz, pA/√Hz
     - 100 Hz
     - 10 kHz
   * - Comparator's copies and nMOS mirror, thermal
     - 1.51
     - 1.51
     - 1.50
   * - The same, flicker
     - 10.9
     - 1.09
     - 0.11
   * - MP1 and MP2, thermal
     - 0.38
     - 0.38
     - 0.37
   * - MP1 and MP2, flicker
     - 10.8
     - 1.08
     - 0.11
   * - Trimmed resistor, thermal
     - 0.14
     - 0.14
     - 0.13
   * - Trimmed resistor, flicker
     - 0.29
     - 0.04
     - 0.004
   * - Switched Cs, by hand
     - 0.14
     - 0.14
     - 0.14
   * - All devices of the deck
     - 15.5
     - 2.19
     - 1.56

The comparator's quarter-size copies set the white floor, and MP1, MP2 and the copies share the flicker, whose corner lies near 100 Hz. Over one WAKE interval the mean frequency wanders by about 0.04 % at N = 4 and 0.01 % at N = 10, an order under the trim and drift budgets. A lower floor would need more current in the copies, since the white part of S_y falls as 1/I, or larger MP1, MP2 and copy devices for the flicker part.

What the estimate leaves out:

- The ring's own noise, and that of the VCO's control stage and mirrors. The loop suppresses it by the magnitude of 1/(1+L) below its unity gain, and above that it passes straight to CLK. It is not estimated here, so the period jitter above is only the loop's share and a lower bound for the clock.
- Flicker below 1 Hz in the means (the Allan figures start at 0.1 Hz).
- The sampled nature of the converter beyond the white kT/C term: folding of the MP2 node's noise above f/2, and the loop's sampling delay, which is small at a unity gain near 1 % of f.
- The non-overlap generator, the divider, the start-up aid, supply and substrate noise.
- Layout parasitics and mismatch: the deck runs the schematics of the blocks, one nominal sample.

Poly resistors in .noise (signoff sim blk_rnoise --corner tt, 25 December; the deck sets the temperature itself). Each resistor is one piece of the fixed part of kt_rtrim, alone, with one end grounded.

.. list-table::
   :header-rows: 1

   * - Piece
     - R at 0, 27 and 70 C
     - R(70 C)/R(27 C), run and from the kit's tc1 and tc2
     - Noise over 4kT·R, unbiased, at 0, 27 and 70 C
   * - rsil, 0.5 by 183 um, 28 bends
     - 65.78, 71.77 and 81.37 kohm
     - 1.1339 and 1.1339
     - 1.0000 at each
   * - rhigh, 2.2 by 160 um
     - 109.29, 102.75 and 92.99 kohm
     - 0.9050 and 0.9050
     - 1.0000 at each

Both make their thermal noise in .noise and follow their temperature slopes, to the printed digits. The rhigh bar carrying 0.55 uA also makes body flicker noise, 8.56 times 4kT·R at 1 Hz and 1.014 times at 1 kHz. ngspice 45 refuses .noise under KLU, so both decks name the Sparse solver.
