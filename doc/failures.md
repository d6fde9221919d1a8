# Design failures

Each entry is a failure met while designing, with its cause and fix. Attempts at a row of the specification that is still missed are numbered under that row.

## Comparator sink lost 15 % of its current at the lock point

The first kt_comparator mirrored the I_BIAS copy into VCTRL with a single nMOS of W = 4 um and L = 25 um. A DC run of the comparator alone at tt (NR and NC both at 0.4905 V, VCTRL swept from 0.3 to 1.0 V) showed a net 20 nA into the sink at VCTRL = 0.8 V, 15 % of the 137 nA branch. The device sits in weak inversion at 0.22 V of gate voltage, and there it loses 2.6 % of its current for every 100 mV of drain voltage. A 100 us loop run with this comparator, and a first-cut VCO, ended near 1.4 MHz against the 1.07 MHz of 1/(R·Cs).

Fix: a cascoded sink. Both sides are four W = 4 um, L = 40 um devices in series under a W = 4 um, L = 2 um cascode, with the input side self-biased. The same DC run now gives under 1 nA of imbalance from 0.4 to 0.8 V, and the sink stays flat within 0.02 % per 100 mV above 0.4 V at tt, ss and ff.

## The resistor array dominates the run time

kt_rtrim built R0 from 125 unit composites, 376 rsil and rhigh devices in all, each with two internal contact nodes. A 20 us loop run at tt took 15.7 s of CPU, and 5.2 s with the array replaced by one ideal resistor in a scratch copy of the deck; about two thirds of the matrix load time was the array.

A first try at longer pieces (R0 as five composites of 25 units) stopped loop runs with "timestep too small" at the MP1 node, and was reverted. That stop was later traced to the non-overlap generator (next entry), not to the array. With the new generator, R0 is five pieces of 25 units, each an rsil serpentine of 25 legs (the kit's bend parameter b) and one straight rhigh bar, lengthened by the contact heads that the merged units no longer have, so that a piece of n units has the resistance of n separate units at typical. Each trim segment is one such piece. trim_dc then gave step_pct 0.800, 0.797 and 0.807 % at tt, slow_cold and fast_hot (signoff sim, 24 December), against 0.800, 0.800 and 0.804 % before.

## The non-overlap generator stopped transient runs

The loop, supply and mismatch runs stopped with "timestep too small" at fixed times for each deck and corner (for example 9.19 us in the loop deck at fast_hot process, 27 C and 1.2 V, and 94 us at slow_cold process, 27 C and 1.2 V). ngspice names the first unconverged node it checks, so the MP1 node it reported was not the cause. Saving every node of the 9.19 us run showed the stop at the same point of the cycle each time: PHI1 had fallen and the ramp of the first delay cell was crossing its detector's threshold, with the ramp node pushed 0.17 V above VDD. The first generator made its 14 ns gap with a current-starved ramp and a threshold detector behind a 0.5 uA current-limiting pMOS.

The generator alone, clocked at 1 MHz for 300 us at fast_hot process, 27 C and 1.2 V, stopped at 146 us (reltol 1e-4), 254 us (reltol 1e-4 with 0.5 fF on every inner node) and 152 us (reltol 1e-3). The VCO alone ran the same 300 us at both tolerances.

Fix: each phase's NOR waits for the other phase through four inverters (three of L = 2 um), a 3.8 to 4.8 ns gap over the corners (blk_nonoverlap, direct runs at tt, ss and ff). Since 27 December each delay is one inverter of L = 6 um and a short one, with the same gaps ("Cost of a loop run", attempt 7). The new generator alone ran the 300 us at reltol 1e-4 and 1e-3 at that corner, and at slow_cold. Loop runs of 185 us with it and the merged array ran to the end at tt, at slow_cold and fast_hot process at 27 C and 1.2 V, and at slow_cold and fast_hot (direct runs, 24 December), where all five had stopped before. It draws 0.112 uW at tt against 0.084 uW before, over the 0.1 uW budget line.

At reltol 1e-3 the same five loop runs still stop, between 13 and 44 us, now in the VCO ring, so the sign-off options keep reltol 1e-4.

## Start-up from a dead supply took 164 us at typical

With all of Cc and C_B returned to VDD, a 10 us supply ramp leaves VCTRL and the MP2 node at VDD, so the VCO stays off until the comparator has pulled VCTRL down at 13.7 mV/us, and the late fall of the MP2 node then lets f overshoot to 2.5 MHz. A scratch run at tt, with a first-cut VCO, settled within 1 % at 164 us against the 150 us row.

Fix: Cc is split three fifths to VDD and two fifths to VSS, and C_B evenly between the rails, so that both nodes come up near their lock values. The same scratch run settled at 119 us. The change was reviewed before it was built (CR-1 to CR-3 in the design review). The startup bench holds the row at every corner.

## Start-up with Cc and C_B back on VDD

The split of Cc and C_B (previous entry) coupled 0.4 and 0.5 of every supply step onto the VCO control and the MP2 node, so a 0.1 V step at slow_cold and 0 C dipped f by 20 % and took about 80 us to settle. Cc and C_B are now wholly on VDD, and start-up has its own aid, kt_startup. A node P rises with VDD through 0.9 pF while the supply ramps and holds a pMOS follower on VCTRL, which pulls VCTRL to one threshold above VSS, under the lock point, so the VCO starts at once. A switched capacitor on PHI1 and PHI2 then discharges P in about eight clock cycles, and the pull lets go. A supply step moves P by at most the step, far under the inverter's threshold, so the aid never arms again once the loop runs.

- Start-up (signoff sim startup, 24 December): 86.0 us at tt, 113.7 us at slow_cold and 67.0 us at fast_hot, against the 150 us row.
- Stability after the trim step at slow_cold (signoff sim stability, 24 December): 10.8 % overshoot, inside the 16 % that leaves 20 % of the limit as margin.

## A test read build output that a clean build did not make

A CI run on 24 December failed after 19 s (exit code 2). A test of the divider's co-simulation wrapper read build/divider/kt_divider_cosim.v and its SPICE wrapper, which `make all` did not build on a clean clone, so `make test` failed before the sign-off started. None of that work landed. Every file that a test or bench reads must now come from `make all`, and `.ci/run` is run on a fresh clone before a change is committed.

## The divider netlist stops second-order runs

With ngspice's second-order gear, runs that contain the synthesised divider stop with "timestep too small" at random CLK edges, in the divider block bench and in every loop run that held the divider (at 5.7 to 11 us). First-order gear (maxord=1) runs the divider bench, but a loop run with the divider then crept at about 1 us of simulated time a minute and stopped at 11 us.

Fix for now: the loop, trim, supply, mismatch, startup and stability decks load CLK with 11 fF for the divider's four clock pins (2.77 fF each in the kit's typical Liberty), and only the power deck runs the netlist, at first order. The loop bench has since moved to the co-simulated netlist (next entry).

Runs of 24 December, later (direct runs of the divider alone on a 1 MHz PULSE clock through 4 kohm and 20 fF, tt, sign-off options):

- The committed block bench, at first order, stopped at 41.5 us (node nsel3), and at second order at 26.0 us (node clk); both at CLK edges.
- With 10 fF on RST_N and each NSEL pin, two direct runs at tt (RST_N released at 3.2 and 3.7 us) ran the 53 us to the end, and one with 2 fF stopped at 36.5 us. The same 10 fF deck under signoff sim then stopped at tt (24.0 us), slow_cold (34.5 us) and fast_hot (36.5 us), and at three of the four crossings (design review, crossings), each at a CLK edge with the node clk or nsel3 named. Pin capacitance is therefore not the fix, and the bench keeps its first-order form.
- The whole netlist started from an operating point, not from `uic`, with the step held to 1 ns, ran 20 us at second order without a stop (425 s of CPU under load).

Runs of 25 December (tt unless named, sign-off options, PULSE clock):

- From `uic`, second order stopped at 26.0006 us with the node clk named, 0.6 ns into a falling CLK edge, after 6,006 accepted time points, 2,115 rejected and 7.4 Newton iterations a time point; the last time point alone took 1,212 iterations as the step was cut to 6e-20 s. Saving every node through the stop showed nothing out of the ordinary: CLK at 0.916 V, the clock inverters of the four flops on CLK just starting to switch, no node beyond the rails.
- The same deck from the operating point (RST_N low, no `uic`) ran the 53 us at tt. Under signoff sim that form still stopped at slow_cold (34.5 us), at ss_1v1_0c (34.5 us), at ss_bcs_1v1_70c (36.0 us) and at ff_wcs_1v3_0c (36.5 us), each on the first step after the breakpoint at the start of a CLK edge, so the start was not the cause.
- At slow_cold, one change at a time: with 100 Newton iterations a time point (itl4, default 10) it stopped at the same 34.5 us; without the tie-high cell at 44.5 us; with reltol 1e-3 at 12.5 us; with trapezoidal integration at 41.5 us (node nsel3); with 100 fF on CLK at 46.5 us; and with the step held to 10 ns (instead of 50 ns) it ran to the end.

So the stop comes on the step that leaves a CLK breakpoint after a long step, and it fails at every step size and iteration count, which points at the state carried into that step rather than at a node of the netlist. The cause is not found. Fix for the block bench: it starts from the operating point and holds its step to 10 ns, and ran to the end with WAKE every 16 periods, one period wide, at tt, slow_cold and fast_hot and at the four crossings (signoff sim, 25 December; 0.262, 0.169 and 1.129 uW at the corners). The power bench's divider run holds its step to 10 ns as well. The question stays open under convergence on the pending list.

Runs of 25 December, later (slow_cold unless named, sign-off options, from the operating point, direct ngspice runs of copies of the sign-off deck unless named):

- `tran 1n 53u` does not lift the step limit. ngspice 45 holds the largest step to the print step when no maximum is given, so that line runs at 1 ns steps (63,863 time points, largest step 1 ns). Under signoff sim it ran the 53 us to the end with WAKE every 16 periods, 999.97 ns wide, 0.16879 uW, in 17 min 50 s. The 50 ns of the first bench came from its explicit `tran 1n 53u 0 50n uic`, and every stop recorded above came with such a line.
- With `tran 1n 53u 0 50n`, signoff sim stopped at 34.5 us (node clk, step 6.25e-20 s) after 4 min 39 s, and the direct copy stopped at the same time point after 1,313 iterations on the last one. At tt the same line ran to the end (16 periods, 999.97 ns, 0.26195 uW).
- Between edges many stack nodes inside the flops and gates sit beyond the rails, from -0.22 V (xu59.net9) to 1.31 V (xu59.net7). Charge pushed onto them at a clock edge leaks away only slowly in the cold.
- The state alone does not cause the stop. Two runs started from all 598 node voltages of the last time point before the stop, held during the operating point, ran through a rising edge at 0.1 us and at 34.5 us without a stop.
- Whether a run stops depends on its history more than on any one part of the netlist. The same netlist stopped or ran depending on when RST_N was released, so a single run that reaches 53 us shows nothing:

| Netlist | Cells | RST_N release (us) | Stops / runs | Stop times (us) |
|---|---|---|---|---|
| Whole divider | 72 | 3.2, 3.3 | 2 / 2 | 34.5, 44.5 |
| Without NSEL sampling and code register | 46 | 3.2 | 1 / 1 | 36.5 |
| Without stages 5 to 9 | 57 | 3.2 | 1 / 1 | 31.5 |
| Without stage 4 | 69 | 3.2 | 1 / 1 | 51.5 |
| Without stages 4 to 9 | 54 | 3.2 | 0 / 1 | |
| Without NSEL sampling, code register and stages 5 to 9 | 31 | 3.2 | 1 / 1 | 46.5 |
| Without NSEL sampling, code register and stages 4 to 9 | 28 | 3.2 to 3.9 | 1 / 6 | 34.5 |
| Stages 0 to 4, reset synchroniser, WAKE flop, tie cell, inverters | 15 | 3.2 to 3.9 | 2 / 15 | 44.5, 51.5 |
| The same without the tie cell | 14 | 3.2 to 3.9 | 1 / 15 | 17.0006 |
| The same without stage 4 | 12 | 3.2 to 3.9 | 3 / 15 | 41.5, 51.5, 51.5 |
| The four flops on CLK, tie cell and one inverter | 6 | 3.2 to 3.9 | 0 / 6 | |

- Removed outputs were held at their level before the stop through 10 kohm. Every stop named clk. All came on the first step after the breakpoint of a rising CLK edge, except the 14-cell run, which stopped 0.6 ns into a falling edge.
- Moving the clock's low level off ground did not help. At +10 mV the whole divider ran to the end with RST_N released at 3.2 us, and stopped at 31.5 us with RST_N released at 3.3 us. At -10 mV it stopped at 31.5 us.

The cause is not found. The smallest netlist that stopped has 12 cells, seven flops, four inverters and the tie cell, with no other gate. The search should go on with that netlist, which runs 53 us in about half a minute, and should count stops over many release times instead of trusting one run.

## The divider in the loop runs as co-simulated gates

The loop bench now runs the synthesised netlist on the kit's Verilog cell models in Icarus through d_cosim (benches/divider_cosim.spice), with the divider's input pin load from the typical Liberty, CLK compared at 0.45 and 0.55 of the supply with hysteresis made in the wrapper, and WAKE driven through 4 kohm. This is the gate-level netlist, not transistors. ngspice cuts trtol to 1 when XSPICE devices are present, which doubled the time points of the analog loop, so the deck sets `xtrtol=7`. The loop locks with WAKE every 16 periods, one period wide, at tt (1.084447 MHz, 655 s of CPU for the two runs against 580 s without the divider), slow_cold (0.814858 MHz, 452 s against 456 s) and fast_hot (1.478911 MHz, 922 s against 828 s), signoff sim, 24 December.

The transistor netlist still stops second-order runs, within 0.7 ns of a CLK edge and before any divider node moves. Bisection with a kit inverter chain on CLK (direct runs, 24 December) stopped with the reset synchroniser and ripple stages 0 to 3 (8.0 us) and ran 30 us without the tie-high cell, whose inner node sat at 0.076 V. A netlist with the tie cell removed from the RTL still stopped at 39 us, so the cause is open and the power deck keeps first order.

## Loop runs stopped at PHI1, PHI2 or the MP1 node (first configuration)

Runs of the whole loop with the first configuration (second-order gear, no shunt) stopped with "timestep too small" at PHI1, PHI2 or the MP1 node within the first 20 us. A shunt of 1e12 ohm on every node (rshunt, 1.2 pA at 1.2 V, well under the 3 pA to 0.4 nA of switch leakage that the converter is designed around) let one scratch loop run reach 160 us at tt, but the first CI run still stopped at the MP1 node in every loop and supply run (tt at 12.8 us, slow_cold at 33 us). Removing the leakage dummy, a 1 pF linear capacitor on the MP1 node, and trtol = 3 each moved the stop later and none removed it. A charge tolerance of 1e-15 C (chgtol, ten times below the default) ran the slow_cold loop to 160 us at 1.4 times the CPU time, and is now set for every run. The cause was later found in the non-overlap generator (see "The non-overlap generator stopped transient runs"). rshunt and chgtol are kept.

## The VCO restorer and one mismatch sample still stop the run

With the new non-overlap generator, three runs of the sign-off set still stopped with "timestep too small" (sign-off run and single-bench runs of 24 December): mismatch sample 14 at 30.5 us, the trim search at fast_hot for code 63 at 50 C at 19.7 us, and every loop run at reltol 1e-3 within 13 to 44 us. Saving every node of sample 14 (its own deck and seed, run directly) placed the stop in the VCO's restorer: R1, driven by the slow ring node, was crossing the threshold of the R2 stage, whose supply comes through its current-limiting devices. It is the same pattern as the first non-overlap generator, a slow edge into an inverter starved from both rails.

Not fixed yet. The VCO alone, with VCTRL held at 0.62 V (fast_hot process, 27 C, 1.2 V) or at 0.74 and 0.80 V (tt), ran 300 us at reltol 1e-3 without a stop (direct runs, 24 December), so the block bench does not reproduce it; the loop at reltol 1e-3 does, within 44 us at every corner tried, and is the test to use. The next attempt is a restorer whose first stage limits the edge by its own length instead of by series current sources. The mismatch and drift rows stay pending meanwhile, since a void sample or a stopped trim run voids the row.

## The power deck does not fit in a CI run

With the divider netlist at first order, the power deck runs at about 62 s of one core per us at tt (10 us run, default trtol) and 28 s per us with trtol 30, so its 150 us need over an hour even then. The decks started from stated lock voltages were tried to shorten it: with the supplies on at t = 0 the initial time point failed at the array, with a 50 ns supply ramp the split Cc and C_B carried VCTRL far from lock (the loop went down to 0.18 MHz), and with an operating point every stepping method failed and the transient start took over 17 minutes for 3 us.

For now sign-off gives the deck 20 minutes and the power row stands pending; `make power` runs it to the end. A shorter path is to make the divider cheaper to simulate at second order, which needs the cause of its stops, not found yet.

The cost is the divider's size at every time point of the loop, not its stops. Three direct runs of 6 us on an ideal clock (24 December) took the same 7,100 time points and 16,000 iterations each, and 112 s for the whole netlist (about 7 ms an iteration for its 72 cells), 46 s without the NSEL and code registers, and 26 s without stages 4 to 9 as well. The loop alone makes about 3,600 iterations a us (185 us runs at tt, "Cost of a loop run"), so any run that holds the divider as transistors costs roughly 25 s of one core per us before the loop's own cost.

Attempt of 24 December: RST_N released at 0.3 us, so that three WAKE pulses come by 47 us at tt, a 52 us run with the lock window from 2 us, and the bench listed first so that it starts first. Run at tt with signoff sim while a CI run took the other cores, it had not finished after 30 minutes, and `make power` reached 41 us after 55 minutes of CPU, about 80 s of one core per us. Sign-off keeps its 20 minutes for the deck, and the row still has no figure there.

`make power` then ran the 52 us to the end, but printed no figure: the deck read the supply as `v(VBC)`, a node that it did not save. Its currents, averaged by hand between the first and third WAKE rises, came to about 2.29 uW, 0.262 uW of it in the divider. Its lock check also failed, with a period 2.49 % from the window mean: from the mismatch deck's lock voltages, the loop of this deck (schematic blocks with wire estimates) dips to 1.059 MHz and settles at 1.104 MHz only about 35 us into the run.

Fix (25 December): the power bench is now two ngspice runs, made by benches/power.py as a command bench of sign-off. The first (benches/power_core.sp) holds kt_core's blocks on their own supplies with the divider's gate-level netlist co-simulated, as in the loop bench, with its pin capacitance on CLK; it runs 100 us from this deck's own lock voltages, and averages over two whole WAKE intervals after 50 us. The second (benches/power_divider.sp) holds the divider's transistor netlist at second order with the step held to 10 ns, started from its operating point with RST_N low, and clocked by the first run's CLK from 46 us on, replayed through an ideal source as 3,686 points within 1 mV of its samples. The divider loads CLK only through its pins, which the first run holds, so the two runs' supply currents add. Both runs must show WAKE every 16 periods, one period wide, and the first a lock within 1 % over the 50 periods after 50 us. signoff sim at tt (25 December, with four other runs of ours on the machine): 2.2496 uW in 717 s of one core, 186 s for the first run and 529 s for the second; 1.3241 uW in the bias and converter, 0.3244 comparator, 0.1163 ring, 0.1029 restorer, 0.1245 non-overlap generator, 0.0001 start-up aid and 0.2573 divider, at 1.1005 MHz. An earlier run with a 20 ns step limit in the second run gave the same figures to 0.0001 uW. `make power` now runs this bench, and benches/direct.py is gone.

Time-out of 26 December: in the CI run of that day ("Cost of a loop run") the power bench had not finished after sign-off's 25 minutes, so the power row and its stretch row gave no value and the run ended SIGNOFF FAIL; its divider run had reached 42.5 of its 52 us. The two ngspice runs of that CI run's folder, run again alone on the idle machine afterwards under `/usr/bin/time` (ngspice only, without benches/power.py's checks), took 306 s and 965 s of user time, 1271 s together against 715 s on 25 December, and gave the same figures (1.3241 uW bias and converter, 0.3244 comparator, 0.2573 divider). Alone the bench fits in the 25 minutes with about 4 to spare; beside the CI run's other benches on all 8 cores it did not. The time-out stays as it is. Most of the bench's cost is the divider's transistor netlist at a 10 ns step, whose stops at larger steps are still unexplained (convergence, on the pending list).

## Supply windows fell inside the lock at slow_cold and 70 C

In the sign-off run of 24 December the supply deck at slow_cold and 70 C was void: its 1.2 V window started at 105 us, but the loop there locks from the dead supply near 130 us, and settles to 0.1 % only about 110 us after each plateau change. The plateaus are now 220, 200 and 200 us long, with each window 115 us after its ramp (145 to 220, 345 to 420 and 545 to 620 us).

## Untrimmed and trimmed frequency at fast_hot

Attempt 1 (sign-off run and trim search of 24 December, schematic): f_untrimmed is 1.468 MHz at fast_hot process, 27 C and 1.2 V, against 0.75 to 1.25 MHz, and the trim search there reaches only 1.227 MHz at code 63, a 22.7 % error against 0.6 %. Both passives sit at their bcs corner at once, so R(32)·Cs is about 0.68 us against 0.94 us at tt; a 6-bit trim of 0.8 % steps covers about 50 %. At tt the search gives 0.037 % (code 42) and at slow_cold 0.23 % (code 1).

On the extracted core (CI run of 24 December) the figures are 1.471 MHz untrimmed and 1.2169 MHz at code 63 (21.7 %), with 0.043 % at tt (code 42) and 0.126 % at slow_cold (code 4).

Analysis from the kit's corner sheet resistances (cornerRES.lib and cornerCAP.lib as installed, read on 24 December; no run): rsil goes from 6.02 to 7.98 ohm/sq (0.86 to 1.14 of typical), rhigh from 1020 to 1700 ohm/sq (0.75 to 1.25), and the MIM capacitance from 0.9 to 1.1. With the temperature slopes of the kit (rsil +3100 ppm/K, rhigh -2300 ppm/K), the mix that cancels them takes about 43 % of R in rsil, so R moves from 0.80 to 1.20 of typical and R·Cs from 0.72 to 1.32. That alone is a ratio of 1.83 between slow_cold and fast_hot; the loops measured 0.809 and 1.471 MHz, 1.82. Two bounds follow:

- f_untrimmed: 0.75 to 1.25 MHz allows a ratio of 1.67, so no choice of R(32)·Cs meets the row at both corners while R is the specification's composite of rsil and rhigh at that mix.
- f_trimmed: to reach 1 MHz at both corners the trim must span at least 1.82 in R. With each step at most 0.9 % (trim_step), 63 steps span at most 1.009^63 = 1.76 even if every step were the largest, and the linear array spans 1 + 63 x 0.0087 = 1.55.

The next attempts therefore need the corners of R·Cs closer together, for example a mix that moves part of rhigh's share to rsil and takes back the slope elsewhere, and these bounds are what attempts 2 and 3 have to beat.

Candidates for those attempts, worked on paper on 25 December (no run):

- The widest linear span that keeps the step is the present array: R(code) is 116 + code units, and the fixed part must be four equal pieces for the common centroid, so the next choice, 112 units, puts the step at code 0 near 0.89 %, over the 0.88 % that leaves margin to the 0.9 % row.
- Binary segments weighted above the binary ratio can use the step's headroom at each carry: with each first carry held to 0.88 % of R there, the six weights reach a span of 1.564 against the present 1.543, so at the same R(0) the error at fast_hot would fall only from 21.7 % to about 20 %.
- A tapped array with one switch a code (64 taps of geometrically graded segments, each 0.88 % of R at its code, and a 6-to-64 decoder) spans 1.0088^63 = 1.74, which at the same R(0) would bring code 63 at fast_hot to about 1.08 MHz, an 8 % error, still far over 0.6 %. It needs fractional units, 64 switches and a new layout.
- Neither moves f_untrimmed, whose bound is set by the passives alone at code 32.

Attempt 2 (signoff sim trim_dc on the schematic at tt, slow_cold and fast_hot, and signoff sim loop at fast_hot process, 27 C and 1.2 V with code 63, on a copy of the project at 067c458, 25 December): binary segments weighted above the binary ratio. Each segment is the sum of those below plus the step's headroom at its first carry. Merged pieces drift from separate units at bcs and wcs, so we fitted the weights by DC runs of the trim_dc deck until each first carry stepped 0.877 % at its worst corner. The weights are 1.0250, 2.0624, 4.1469, 8.3259, 16.7223 and 33.5919 units over an R0 of 117.9 units, with pieces sized to fractional units. step_pct is 0.874, 0.877 and 0.877 % at tt, slow_cold and fast_hot, and the span r63/r0 grows from 1.543 to 1.558. At code 63 the loop runs at 1.2254 MHz on the schematic, where the present array gives 1.2578 MHz, and at 1.1853 MHz on the core redrawn with the new array (555.4 by 293.7 um against 552.1 by 291.3 um, own rule check clean) and extracted, an 18.5 % error against 0.6 %. Both agree within 0.02 % with the present figures scaled by R63 at that corner and temperature, 858.09 against 880.94 kohm. From the r values slow_cold trims at code 2 and tt at code 38. Over 30 mismatch seeds at tt (signoff sim trim_dc --samples 30) the largest step reaches 0.934 %, against 0.883 % for the present array, because the weighted carries leave no room for mismatch.

Attempt 3 (the same runs; signoff sim stopped the loop run at its 30 minutes, so we ran its deck directly to the end): a tapped array. R0 of 117.95 units is followed by 63 graded segments, each one rsil leg and one rhigh bar at the units' ratio, from 1.03 to 1.78 units. Each segment was fitted by the same DC runs to 0.877 % of R at its code at the worst corner. Each of the 64 taps has one nMOS switch to VSS (W = 1 um, Ron near 0.7 kohm), so every code has the same single switch in series. A static 6-to-64 decoder of minimum devices (6 inverters, 16 NAND3 predecoders and 64 NOR2) closes it. step_pct is 0.877 % at every corner, and the span r63/r0 is 1.732 at tt and 1.733 at fast_hot process, 27 C and 1.2 V. The smallest step is 0.874, 0.871 and 0.846 %, the last lowered by the off switches' leakage at 70 C. At code 63 the loop runs at 1.1026 MHz on the schematic. Scaled by R63 (979.34 kohm) to the extracted core, that is about 1.066 MHz, a 6.6 % error. It was not run on the extracted core, since the layout script draws only the binary array. slow_cold trims at code 2, and tt at code 34, where half a step leaves 0.40 % of error. Over 30 mismatch seeds the largest step is 0.891 to 0.907 %.

| | Present | Attempt 2 | Attempt 3 |
|---|---|---|---|
| step_pct at tt, slow_cold, fast_hot, % | 0.862, 0.859, 0.870 | 0.874, 0.877, 0.877 | 0.877, 0.877, 0.877 |
| Smallest step, % | 0.562, 0.560, 0.565 | 0.561, 0.559, 0.567 | 0.874, 0.871, 0.846 |
| r0 at tt, slow_cold, fast_hot, kohm | 699.0, 847.4, 559.9 | 710.5, 861.3, 569.1 | 710.5, 861.4, 569.1 |
| r63 at tt, slow_cold, fast_hot, kohm | 1078.3, 1306.9, 863.9 | 1107.0, 1341.8, 887.0 | 1231.0, 1491.4, 979.5 |
| Span r63/r0 at tt, slow_cold, fast_hot | 1.543, 1.542, 1.543 | 1.558, 1.558, 1.559 | 1.732, 1.731, 1.721 |
| Largest step over 30 seeds at tt, % | 0.863 to 0.883 | 0.881 to 0.934 | 0.891 to 0.907 |
| f at fast_hot, code 63, schematic, MHz | 1.2578 | 1.2254 | 1.1026 |
| f at fast_hot, code 63, extracted, MHz | 1.2169 | 1.1853 | about 1.066, scaled |
| Best code at tt, slow_cold | 42, 4 (trim search, extracted) | 38, 2 (from r) | 34, 2 (from r) |

The tapped array costs more than area. It adds 104 resistor devices and 404 MOS devices, and the loop's matrix grows from 672 to 2,679 equations. A 10 us loop run at fast_hot process, 27 C and 1.2 V took 89 s against 17 s with attempt 2's array, at the same number of time points. The array's supply draws 0.6 to 0.7 nA at tt and 20 nA at fast_hot, against 0.2 to 0.9 nA and 9 to 10 nA for the present array's six inverters. We estimate about 15,000 to 25,000 um2 more than the present array's 201 by 184 um, mostly in the 63 separate pieces, their bars and the 64 tap and select lines. This estimate is not from a layout. A one-leg segment is longer than the 184 um row, so a drawn array needs two-leg pieces and a new fit.

Both attempts move R(32) as well, so f_untrimmed at fast_hot would fall with it, from 1.471 MHz to about 1.437 MHz (attempt 2) and 1.397 MHz (attempt 3) scaled by r32 at the corner's own conditions, still over 1.25 MHz, while slow_cold would fall from 0.809 to about 0.790 and 0.769 MHz. Neither attempt beats the bound of attempt 1, so neither is kept, and the tapped array would also make a loop run about five times as costly and need a new layout. The product keeps the array of attempt 1, and both generators stay out of the project. The tapped array's span of 1.73 is close to the 1.76 that 63 steps of 0.9 % allow, and fast_hot needs 1.82. The next attempt must bring the corners of R·Cs closer together.

## Recovery after a 0.1 V supply step (supply_step)

The project's own row asks for f within 1 % of its new plateau 25 us after the start of a 0.1 V step with a 10 us ramp, at slow_cold and 0 C. Saving VDD - VCTRL through the step to 1.1 V showed it held at 0.5555 V by Cc, as intended, while f rose from 0.815 to 0.953 MHz (17 %) over the ramp. At a held gate-source voltage of its control device, the ring runs faster on the lower supply, and the loop then needs about three of its time constants to pull f back. A second, slower bump follows 10 to 20 us after the ramp.

Attempt 1 (signoff sim supply at slow_cold and 0 C, 24 December): Cc and C_B wholly on VDD. recover_us is 59.1 us (59.1, 55.6 and 50.3 us for the steps to 1.1, 1.2 and 1.3 V). line_pct is 0.138 %, so the line row holds.

Attempt 2 (direct run of the same deck with the step to 1.1 V and back, 24 December): four fifths of Cc on VDD and one fifth on VSS, so that VCTRL follows the supply by 0.8 and the gate-source voltage falls with it. f dipped by 5 % and then rose 2.4 % above its plateau, within 1 % about 50 us after the step. The run stopped with a timestep too small at the MP2 node 65 us after the step back to 1.2 V.

Attempt 3 (as attempt 2): six sevenths of Cc on VDD, the share that cancels the ring's 17 % in the first microseconds. The peak error fell to 3.2 %, within 1 % 41 us after the step down and 35 us after the step up, and the run again stopped at the MP2 node 58 us after the step up.

The split is not kept, because of the two stops, and the row stays pending with 59.1 us. The next attempt is in the VCO: a ring whose delay at a held control current does not depend on VDD, for example one whose stages run from a rail regulated from the bias instead of from VDD.

## Loop runs at reltol 1e-3 stop at CLK edges outside the VCO

Every loop run at reltol 1e-3 stops with "timestep too small" in the step that follows a ring edge on A6 through the restorer to CLK, the non-overlap phases and the converter switches. The stop remains with the VCO taken out: with VCTRL on 50 fF and a smooth clock with no breakpoints on CLK, the tt loop stopped at 9.5 us (direct runs, 24 December). The same run with maxord=1, or with either converter switch held off, ran 30 us, and with ideal phases in place of the generator the converter ran 60 us at tt and at slow_cold process (27 C, 1.2 V). The generator alone, on a smooth clock with light phase loads, stopped at 12.0 us at slow_cold process. The series pMOS nodes of its NORs (G1, G2) float up to 1.54 V. Its block bench passed because a PULSE clock's breakpoints restart the integration at first order, so block benches of clocked parts need a clock with no breakpoints, for example `V = 0.6 * (1 + tanh(20 * sin(2 * pi * 1e6 * time)))`.

With the NOR pMOS stacks swapped, so that the device gated by the delayed phase sits on VDD, the loop at reltol 1e-3 ran to the end at tt and stopped at 125 us at slow_cold process (direct runs, 24 December). The generator is therefore part of the fault, not all of it.

Restorers that avoid the starved stages were no better. A long-L first stage (L = 1 um) stopped the tt loop even at reltol 1e-4 (32.2 us), a Schmitt first stage stopped the VCO alone, and a plain second stage stopped at reltol 1e-3 (direct runs, 24 December). The starved restorer is kept, the sign-off keeps reltol 1e-4, and the fault stays on the pending list under convergence.

Runs of 25 December, on decks that signoff wrote for the extracted core, looked at the state in the last time points before each stop. Each stop that we examined with looser tolerances (reltol 1e-3, or chgtol at ngspice's default of 1e-14), except one at start-up, came while A6 was halfway through an edge and one of the restorer's stages was switching. In the fast_hot run below, as the first stage switched, VBN rose by 6 mV and VBP fell by 8 mV within a few nanoseconds, because the restorer's starving devices kick the bias lines that set every ring stage. A second kind of stop came at start-up, while the ring was still starved and CLK crept through the non-overlap generator's threshold for tens of nanoseconds.

- With 1 pF from VBN to VSS and from VBP to VDD, the tt loop at reltol 1e-3 ran its 185 us to the end. Its periods then spread by 3.4 %, so the extractor did not call it locked, and reltol 1e-3 is too coarse for the frequency rows in any case.
- At chgtol 1e-14, the run for code 63 at fast_hot process and 50 C stopped at 21.8 us. It ran past 40 us with 1 pF on VBN alone, with 200 fF on both bias lines, and with a 0.5 pF cap_cmim on VBN, but stopped at 27.6 us with 1 pF on VBP alone.
- A tt trim run that stopped at 5.8 us at start-up ran past it with 2 fF of gate capacitance on each NOR stack node (G1, G2).
- With the 0.5 pF on VBN and both gate capacitors, six runs that had stopped at chgtol 1e-14 (five trim runs and one supply run) ran past their stops. A sign-off run with those changes at chgtol 1e-14, on a copy of the project, then stopped in the fast_hot loop at 53.4 us and in a slow_cold trim run at 119 us, and another at chgtol 4e-15 stopped in a tt trim run at 10.3 us. The two of these that we looked at (the fast_hot loop and the tt trim run) stopped at an edge inside the restorer, between its first and second or its second and third stages, with VBN steady. The slow_cold stop was not examined.

So the bias-line kick is one cause and the floating stack nodes another, but the restorer's own stages, each driven by a slow edge into a high-gain stage, still stop runs at looser tolerances. Neither capacitor is kept, because with chgtol 1e-15 the sign-off runs did not stop without them and the VBN capacitor halves that node's pole (210 to 105 kHz at tt, from an AC run of the VCO alone), which costs about 8 degrees of phase at the fastest crossover. The restorer needs a new design whose stages all see fast edges.

## Long steps into the restorer stopped runs at the default charge tolerance

The runs of 26 December below were made directly on copies of the decks that signoff wrote for the CI run of that day, or with signoff sim, on a machine that also ran other runs of ours.

A profile of the tt loop (perf, 8 us) put 43 % of the time in the PSP model's evaluation and another 10 % in its exponentials and powers, so a run costs time points times transistors. The linear solver is not the cost (KLU took 90 s where Sparse took 99 s for 30 us), nor the integration order (gear of order 3 or 4 and trapezoidal integration took 96 to 97 s). The charge tolerance is: the same 30 us took 99 s at chgtol 1e-15, 72 s at 4e-15 and 56 s at ngspice's default of 1e-14.

The stops at looser tolerances start in the VCO, not in kt_core or the divider. At reltol 1e-3 the loop stopped at 9.9, 27.8 and 6.9 us at tt, slow_cold and fast_hot, and still within 33 us at every corner with the divider's pins in place of its co-simulation, with ideal phases in place of the non-overlap generator, and with an ideal restorer as well. With a behavioural VCO and ideal phases it ran 60 us at all three corners. The VCO alone, with VCTRL held at 0.62 V through 100 kohm and 1 pF, a 2 us supply ramp and 30 fF on CLK, stopped at reltol 1e-3 at 7.0 us at tt and 11.5 us at fast_hot (2.9 and 19.6 us with the ideal restorer) and ran 100 us at slow_cold. With the ideal restorer it stopped at 9.1 us at tt at reltol 2e-4, and ran 100 us at reltol 1e-4 at all three corners. The fast_hot stop came at the same time, 2.92 us, with itl4 of 100, abstol of 1e-15, vntol of 1e-8 or chgtol of 1e-12, and the whole loop's stops came at the same times with gmin of 1e-10. It went away with chgtol 1e-16 (60 us at tt and fast_hot) or with the step held to 5 ns (30 us at tt and fast_hot), and with 5 ns steps the whole loop at reltol 1e-3 ran 100 us at all three corners. In each stop that we looked at the last steps were the longest allowed, 20 ns or 10 to 14 ns, and the next step failed to converge at every size down to 1e-20 s.

At the sign-off options with chgtol back at 1e-14, the trim search at slow_cold stopped for code 4 at 36.1 us, in a half period of 10 to 14 ns steps, just as CLK began to fall. The same deck with the step held to 5 ns ran past it. With 5 ns steps, code 48 at slow_cold stopped at 13.88 us and code 16 at fast_hot at 41.25 us, again at the start of a CLK fall. Saving every node of the first showed R1 rising 0.3 V a step and R2 falling from 1.07 to 0.70 V within a single 5 ns step, so the second restorer stage was carried halfway through its edge in one step. Both runs ran past their stops with the step held to 3 or 2 ns, with chgtol 4e-15, and (code 48) with chgtol 1e-15 or trtol 1.

First fix: sign-off at ngspice's default charge tolerance, and every transient deck that holds the VCO holds its step to 3 ns (the model bench's transistor loops too). On one 30 us tt loop, in a single batch on the loaded machine, 1e-15 with 5 ns steps took 111 s, 1e-14 with 2 ns 83 s, 1e-14 with 3 ns 69 s and 1e-14 with 5 ns 71 s, so the 3 ns limit costs nothing over 5 ns. At 1e-14 with 5 ns steps the tt loop gave 1.067933 MHz for its 185 us against 1.067956 MHz at 1e-15 without a limit (CI run of 26 December), where 1e-14 without a limit had put it 0.042 % low. The power bench gave 2.2500 uW against 2.2496 uW, in 620 s of one core against 1271 s.

Runs at reltol 1e-3 still stopped with 5 ns steps (slow_cold process at 27 C and 1.2 V at 56.7 us, and at 36.2 us without the divider), so sign-off keeps reltol 1e-4.

The step limit alone was not enough. The CI run of the commit that brought it (26 December, clean clone, 8 cores, 4772 s of wall time and 34,441 s of user time against 9083 s and 65,485 s at 1e-15, with up to nine direct runs of ours beside it in its last ten minutes) stopped in three runs: the supply deck at tt and 0 C at 66.97 us, the supply deck at fast_hot and 0 C at 534.2 us and the stability deck at fast_hot at 49.86 us. Saving every node of the first (its own deck, run again directly) showed the same event with 3 ns steps: R1 falling through the second stage's threshold, R2 rising from 0.10 to 0.47 V within one step, and R2 pulled 4.6 mV below VSS a few steps before by the kick of R1's edge. The second stage's starving devices have their gates on VBP and VBN, so each of its edges kicks the bias of every ring stage, and the ring's next edge moves with it.

Second attempt: the restorer's starving gates on copies of VBP and VBN filtered by 0.9 Mohm of rhigh and 100 fF of MIM capacitance each, a 90 ns time constant, which carry no DC current. With the filtered bias, the two reproduced runs above ran past their stops (to 70 us), and so did the three trim runs that had stopped at chgtol 1e-14, with 5 ns steps or with none (code 4 and code 48 at slow_cold, code 16 at fast_hot). At reltol 1e-3 with 5 ns steps the loop then ran 120 us at each corner's own conditions, and stopped at slow_cold process at 27 C and 1.2 V at 99.7 us instead of 56.7 us. But the CI run of that commit (26 December, clean clone, 8 cores, 5018 s of wall time and 36,944 s of user time, with a few direct runs of ours beside it in its last twenty minutes) found the loop at slow_cold's own conditions unlocked, with a period 1.33 % from its window's mean, two of the 30 mismatch samples with a period over 1 % from their mean (1.09 % in sample 8), and the model bench's VCO run at tt and 0 C stopped at 25.85 us at R2. Against the CI run before it, at the same solver settings, it also moved line at slow_cold and 0 C from 0.133 to 0.193 %, the recovery there from 58.4 to 62.8 us, start-up at slow_cold from 113.3 to 122.3 us and the untrimmed tt frequency from 1.06798 to 1.06736 MHz. With the model row void, sign-off could not judge the planted fault on that row either. We did not look for the cause of the spread. The filter was taken out.

The model bench's runs of the VCO alone held their step to their 5 ns print step, not to 3 ns. Their deck from that CI run (with the filtered bias) stopped at the same time with 5 ns steps and ran its 36 us with 3 or 2 ns steps, so these runs now hold 3 ns as well.

Third attempt: chgtol 4e-15, with the 3 ns steps. The three stops of the first CI run ran through at 4e-15 with 3 ns steps (direct runs on their own decks): the supply deck at tt and 0 C and the stability deck at fast_hot to 70 us, and the supply deck at fast_hot and 0 C to 540 us. Code 48 at slow_cold and code 16 at fast_hot had run through at 4e-15 with 5 ns steps. With signoff sim at this setting (26 December, beside other runs of ours), the loop at slow_cold gave 0.80946 MHz at 27 C and 1.2 V and locked at its own conditions, the model bench at tt gave 0.0741 % with every run to the end, the stability deck at fast_hot gave 3.76 % overshoot, and the 30 mismatch samples at tt all locked, with a sigma/mean of 0.445 %. The CI run started on a clean clone of the commit after these runs (26 December) stopped in the supply deck at tt and 0 C at 184.6 us, at the same node that ngspice named before, so this setting still stops; that run had not finished when this was written. The tt loop deck that it wrote, run beside it under `/usr/bin/time`, took 399.5 s user and 3.7 s system for its 185 us, 218 s of one core per 100 us on the loaded machine against the 60 s budget, and gave 1.067981 MHz. Without a step limit, 4e-15 took 72 s for the 30 us tt loop against 99 s at 1e-15, and in attempt 4 it put the 185 us tt loop 0.012 % low.

Runs of 26 December (evening), direct ngspice runs of our own decks on this machine, looked for the coupling that makes a long step fail at every smaller size:

- A proxy that stops often: the loop deck with the divider's pins in place of its co-simulation, at tt, slow_cold and fast_hot at their own conditions, codes 0 to 63, 40 us, reltol 1e-4 and chgtol 1e-13. With steps of at most 20 ns 14 of 15 runs stopped, with 10 ns 10 of 30, and with 5 ns none of 15 runs of 100 us.
- With a behavioural first restorer stage (a source that drives R1 from A6 and draws nothing) none of 15 runs stopped at 10 ns. With only a 0.1 fF capacitor from A6 to R1 added to it, 14 of 15 stopped. With the real first stage driven from a buffered copy of A6, 5 of 15 stopped, all at slow_cold. So the stop needs R1's edge coupled back into A6: the first stage's gate-drain overlap carries R1's swing, which on a bare node of about 0.5 fF can complete within one long step, into a ring node that only its starved stage holds.
- 5.1 fF of MIM capacitance on R1: none of 30 runs stopped at 10 ns. The same on R1 and R3: none of 30; on R1, R2 and R3: one of 30 (at fast_hot start-up).
- Closer to the sign-off settings the counts are too small to tell the two apart. At chgtol 1e-14 with 5 ns steps (100 us) 2 of 15 runs stopped with the capacitor on R1 (slow_cold code 0 at 75.8 us; fast_hot code 63 at 15.2 us, at start-up, as R2 rose into the third stage) and none of 15 without it. At 4e-15 with 10 ns steps (40 us) 1 of 15 stopped with it and 1 of 15 without.
- The CI stops, repeated on their own decks: the supply deck at tt and 0 C and the stability deck at fast_hot (chgtol 1e-14, 3 ns) stop at 66.97 and 49.86 us as before and run through 70 us with the capacitor; the supply deck at tt and 0 C at 4e-15 stops at 184.6 us, as in its CI run, and runs through 190 us with it. The runs are deterministic, so a CI run repeats its stops until the circuit or the deck changes.
- On the tt loop (divider pins, code 32, 4e-15 and 3 ns, 185 us) the capacitor moves the locked frequency from 1.067979 to 1.066154 MHz (-0.17 %), in 402 s of one core against 382 s.

Fix as it stands: 5.1 fF on R1 (kt_vco), with sign-off at 4e-15 and 3 ns steps. This removes the one coupling that the proxy shows clearly. The edge of R2 into the third stage, which is fast and fed from a starved node in the same way, is not mended, and whether the capacitor lowers the rate of stops at the sign-off settings is not shown by these counts.

The CI run of the commit that brings the capacitor (26 December, `.ci/run` on a clean clone with an empty HOME, 8 cores, no other runs of ours after its first minute) had no stop in any run: SIGNOFF PASS for kt_core, SIGNOFF OPEN for the clock with only the four pending rows failing, each planted fault caught, exit status 0. It took 7363 s of wall time and 53,988 s of user time, 163 s over the 120-minute limit; the spec group took 6323 s and the faults group 993 s. Its figures at tt: 1.066155 MHz untrimmed, code 42 trimmed to 0.1373 %, drift 0.2535 %, power 2.2657 uW (restorer 0.1191 uW against 0.1029), start-up 88.8 us, overshoot 7.39 %, model agreement 0.0812 %, mismatch sigma/mean 0.449 %; at slow_cold 0.80813 MHz, code 4, 0.2902 %, drift 0.6698 %, recovery 59.1 us; at fast_hot 1.46793 MHz and code 63 at 21.419 %.

Fourth attempt (27 December): 5.1 fF of MIM capacitance on R3 as well, for the coupling of R3's edge back into R2 that the capacitor on R1 left, and sign-off back at ngspice's default charge tolerance of 1e-14, with 3 ns steps and the KLU solver. The non-overlap generator's delay cells had become one long inverter and a short one ("Cost of a loop run", attempt 7). The stop test was the loop deck with the divider's pins, from a dead supply, 100 us, at the sign-off settings (direct runs on copies of the supply decks that the CI run of the commit giving the power bench 60 minutes wrote, with the extracted kt_core of that run and the new blocks, 27 December): at tt, slow_cold and fast_hot at their own conditions, codes 0, 9, 18, 27, 36, 45, 54 and 63, 24 runs with the capacitor on R3 and 24 without it; the same at codes 0 and 63 with steps of 5 ns, 6 runs each way; and with the capacitor, 24 runs at codes 4, 22, 40 and 58 at tt at 0 and 70 C, slow_cold process at 27 and 70 C and fast_hot process at 0 and 27 C, each at its corner's supply. None of the 84 runs stopped. Since no run without the capacitor on R3 stopped either, the counts do not show that it is needed; it stays because it mends the same coupling as the one on R1, and it moved the locked frequency by 0.013 % or less in these runs. On the tt loop with the divider co-simulated, signoff sim gave 1.06614 MHz and a lock at 83.2 us against 1.066155 MHz in the CI run with the capacitor on R1 alone at 4e-15.

## Cost of a loop run

At the sign-off options (185 us loop runs, direct runs of the committed deck, 24 December):

| Corner | CPU, s | s per 100 us | Accepted points | Rejected points | Iterations |
|---|---|---|---|---|---|
| tt | 301.6 | 163 | 122,994 | 58,387 | 663,772 |
| slow_cold process, 27 C, 1.2 V | 241.4 | 130 | 91,918 | 40,791 | 484,679 |
| slow_cold | 228.6 | 124 | 85,245 | 38,489 | 454,921 |
| fast_hot process, 27 C, 1.2 V | 450.0 | 243 | 169,117 | 78,339 | 913,389 |
| fast_hot process, 50 C, code 63 | 377.5 | 204 | 139,664 | 65,105 | 752,211 |

That is about 590 time points a period, a third of them rejected, and 55 % of the points within 10 ns of a CLK edge. With the VCO removed and a smooth clock on CLK the rest of the loop costs about 50 s per 100 us, so the 60 s budget cannot be met by the VCO alone. The restorer holds most of the VCO's share: R1 is between the rails about 81 ns a period at a median step of 0.2 ns.

- Attempt 1: the inverter-chain non-overlap generator and the merged resistor array (design review, DR-5), 106 to 233 s per 100 us.
- Attempt 2: the restorer candidates above, none of which ran cheaper without stopping.
- Attempt 3: the drawn kt_core in the loop. Magic's extraction holds the 179 rsil legs that the layout script draws one by one, and 3,297 capacitors, and a loop run at tt took about 950 s of one core (signoff sim loop, 24 December, Cs of 25.95 um), 3.4 times the schematic run. The loop benches keep the schematic until the array is drawn as the schematic's merged pieces.

- Attempt 4 (25 December): the charge tolerance. chgtol 1e-15 came in to stop runs that later proved to stop in the old non-overlap generator (first configuration, above), and it makes the steps on small nodes ten times stricter. Profiling 8 us of the locked tt loop (every node saved, time points classed by the fastest moving group) gave 627 accepted points a microsecond at 1e-15, of which CLK edges held 25 %, the non-overlap generator 28 %, the restorer 13 % and the ring alone 33 %. At chgtol 1e-14 the same window held 279 points a microsecond, and the tt loop took 212 s of one core for its 185 us (115 s per 100 us, on a loaded machine) with 55,006 accepted and 23,876 rejected points. It gave 1.067554 MHz against 1.067956 MHz at 1e-15 and 1.068004 MHz at 1e-16, so the default puts f 0.042 % low and 1e-15 0.005 % low. At 4e-15 it gave 1.06788 MHz (0.012 % low) in 272 s. The co-simulated divider is not the cost: with its bridges and Icarus removed, the points fell by less than 1 %. But a sign-off run at 1e-14 stopped in three trim runs, and one at 4e-15 with the capacitors described under "Loop runs at reltol 1e-3 stop at CLK edges outside the VCO" stopped in a tt trim run, so chgtol stays at 1e-15 until the restorer is mended. At the sign-off options, the profiling run itself (the tt deck that signoff sim wrote, every node saved, on a machine shared with two other workers) took 237 s of one core for its 112 us, 212 s per 100 us against the 60 s budget.

- Attempt 5 (26 December): the charge tolerance again, with every deck's step held to 3 ns ("Long steps into the restorer stopped runs at the default charge tolerance"). At ngspice's default of 1e-14 a 30 us tt loop took 69 s against 111 s at 1e-15 with 5 ns steps, in one batch on a loaded machine, and the CI run took 4772 s of wall time and 34,441 s of user time against 9083 s and 65,485 s, but three of its runs stopped. The filter on the restorer's bias that followed spread the periods and was taken out. Sign-off now runs at 4e-15 with 3 ns steps, which took 72 s for the 30 us tt loop against 99 s at 1e-15 (both without a step limit); its CI run with the restorer's capacitor on R1 took 7363 s of wall time and 53,988 s of user time, over the 120-minute limit and 4.1 times the 30-minute aim.

- Attempt 6 (26 December, night): fewer runs, since the solver settings leave little. The first 30 us of the tt loop deck that signoff sim wrote (dead supply, divider co-simulated), six direct runs at once beside two other ngspice runs of ours on this machine, took 93 s of one core at chgtol 4e-15 with 3 ns steps, 95 s with no step limit, 98 s with 5 ns steps, 78 s at 1e-14 with 3 ns steps, 80 s at 1e-14 with 5 ns steps and 128 s at 1e-15 with 3 ns steps. The truncation error already holds the steps under 3 ns, so the limit costs nothing, and the default tolerance would save only a sixth against the stops recorded above. The trim search now runs the code that the line through codes 16 and 48 predicts at all four temperatures at once, and then checks it against the line through its own frequency; a code that this names and that has not run runs the same way. That is 6 loop runs a corner in two rounds, against 8 in three (the predicted code and both neighbours at 27 C, then the drift). At tt it chose code 42 again, with the same figures as the CI run with the restorer's capacitor: 0.998627 MHz, 0.1373 % and a drift of 0.2535 % (signoff sim trim at tt, 26 December, 19 minutes of wall time beside the model bench). The model bench also ran up to eight ngspice runs at a time for a while, so that its five VCO runs and eight kt_core runs each took one round. In the CI run of that commit (clean clone, empty HOME, 8 cores) the trim search gave the same codes and figures at all three corners as the CI run before it, and the flow took 4 minutes, but the power bench passed its 25 minutes while the three model benches held up to 24 ngspice runs beside it: its divider run had reached 45.3 of its 52 us. That run was stopped after about 95 minutes, with the model bench at fast_hot and the faults group not yet ended (the model bench gave 0.0812 % at tt and 0.1555 % at slow_cold). The model bench runs four at a time again, and the power bench has 60 minutes. signoff sim model at tt, with four at a time, took 462 s of wall time and 1569 s of user time, with 0.0812 % as in the CI run with the restorer's capacitor. The CI run of the commit that does so (27 December, `.ci/run` on a clean clone with an empty HOME, 8 cores, no other runs of ours) ended with SIGNOFF PASS for kt_core and SIGNOFF OPEN for the clock, with only the four pending rows failing, all three planted faults caught and no run stopped; the exit status was not recorded. Its figures are those of the CI run with the restorer's capacitor (power 2.2657 uW; model agreement 0.0812, 0.1555 and 0.0639 % at tt, slow_cold and fast_hot). It took 8147 s of wall time and 59,892 s of user time, over the 120-minute limit and 4.5 times the 30-minute aim: the spec group took 6867 s and the faults group 1231 s, the power bench 1795 s, the model bench 1003 to 1080 s a corner and the flow 266 s. The user time rose from 53,988 s although the trim search ran 18 loop runs in place of 24 and nothing else changed in what ran, which points to a slower machine that night rather than more work.

  The project's CI of the commit after that run, which changed only the trim search's bookkeeping and comments, did not end within its 120 minutes either.

- Attempt 7 (27 December): transistors and edges. The locked tt loop (the mismatch deck at nominal models, divider pins, 14 us from the nominal lock with every node saved, the last 10 us classed by the node that moved most in each step; direct run) held 579 accepted points a microsecond: 277 while only the ring moved, every one at the 3 ns limit, 169 in the non-overlap generator's delay cells at a median step of 0.09 ns, 75 in the restorer, 28 at the start-up aid's switches and 30 elsewhere. Raising the limit to 5, 10 or 20 ns cut the accepted points of that run from 8,132 to 6,518, 5,708 and 5,646, but the Newton iterations only from 38,403 to between 34,728 and 35,927, and the CPU time hardly: the points at the limit converge in few iterations, and the iterations sit at the edges. Each iteration evaluates every transistor: 40 static transistors added to the same run raised its load time by 45 %, and 30 more rsil and rhigh devices by 3 %. So the non-overlap generator's delay cells are now one inverter of L = 6 um and a short one in place of three of L = 2 um and a short one, eight transistors fewer with the same gaps (within 0.3 ns at every crossing, "Crossings" in the design review), and the sign-off uses the KLU solver. The tt loop with the divider's pins, code 32, 100 us from a dead supply, five runs at once beside six other runs of ours on the 8 cores (direct runs, 27 December): 324 s of one core as before, 306 s with KLU, 267 s with the new delay cells as well, 235 s at chgtol 1e-14 and 228 s with the capacitor on R3 too (fourth attempt under "Long steps into the restorer stopped runs at the default charge tolerance"), 30 % less in all. The model bench runs eight ngspice runs at a time again: its rounds run one after another, and in the faults group, where its planted fault reruns it at every corner with little else beside it, a round of four left cores idle (the faults group took 1231 s in the CI run of the commit giving the power bench 60 minutes, where its work would have filled the 8 cores for about 630 s). The CI run of the commit that brings these changes (27 December, `.ci/run` on a clean clone with an empty HOME, 8 cores, no simulation of ours beside it) ended SIGNOFF PASS for kt_core and SIGNOFF OPEN for the clock with only the four pending rows failing, all three planted faults caught and no run stopped; its exit status was not captured, and both verdict lines pass the script's check. It took 6155 s of wall time and 45,335 s of user time against 8147 s and 59,892 s in the CI run before these changes: the spec group 5373 s against 6867 s and the faults group 733 s against 1231 s. That is within the 120-minute limit by 17 minutes and 3.4 times the 30-minute aim. Its locked frequencies moved by 0.003 % or less against that run (tt 1.06614 MHz untrimmed, code 42 at 0.1387 %, drift 0.2528 %; slow_cold code 4 at 0.2927 %, drift 0.6698 %), the model agreement by 0.0024 % or less (0.0827, 0.1567 and 0.0663 %), and the power to 2.2585 uW (non-overlap generator 0.1198 uW against 0.1246, restorer 0.1217 against 0.1191).

The budget is still missed, and the row stands under runtime on the pending list. The whole CI run of 24 December (`.ci/run` on a clean clone, 8 cores) took 7228 s of wall time, with divider and crossing runs of ours on the machine at the same time, against 30 minutes; the trim search (8 loop runs a corner), the supply deck (9 runs of 620 us) and the 30 mismatch samples make most of it, and the planted fault adds a loop run at tt after them.

The CI run of 25 December (`.ci/run` on a clean clone of the commit that brings the two-run power bench, 8 cores, no other runs of ours) took 5065 s of wall time, 84 minutes: under the 120-minute limit, 2.8 times the 30-minute aim. From the run folders' file times, each a wall time on the loaded machine: the supply deck's 9 runs took 16,127 s together (the longest 2,187 s), the trim search 6,315 s over its three corners (2,495 s at the longest, its rounds run one after another), the 30 mismatch samples 6,334 s (259 s at the longest), the six loop runs (three for the planted fault) 3,282 s, stability 1,647 s, start-up 1,412 s and the power bench 814 s. Sign-off started the power bench 63 minutes into the run, not first, so it ended close to the end of the run.

One loop run on the extracted kt_core with the divider co-simulated, the deck that signoff sim wrote at tt (25 December), run alone on an idle machine with `rusage` added: 408 s user and 10 s system for its 185 us, 226 s of one core per 100 us against the 60 s budget; 121,734 accepted and 57,886 rejected time points, 656,758 iterations. signoff sim loop at tt runs two such runs (the function rows at tt and at the corner's own conditions, which are the same there) and the extraction, 808 s of user time in all. The same deck at the other corners' own conditions, from the CI run of 25 December and run alone with `rusage` added on a machine shared with three other workers (25 December), took 272 s of user time at slow_cold (147 s per 100 us; 84,290 accepted and 37,996 rejected time points, 448,774 iterations) and 529 s at fast_hot (286 s per 100 us; 166,104 accepted, 77,681 rejected, 890,974 iterations). A second CI run later on 25 December (clean clone of the commit that records this loop run, after the command benches' shared code moved to benches/kit.py) took 4947 s of wall time with the same figures, again about 2.7 times the 30-minute aim. The CI run on a clean clone of the commit that records attempt 4 (also 25 December, no other runs of ours) took 4889 s, again with the same figures, since no circuit or option changed.

The CI run on a clean clone of the commit that brings the model bench, the divider's bench and flow and the noise estimate (25 December, no other runs of ours on the machine) took 5961 s of wall time, 99 minutes against the 30-minute aim and within the 120-minute limit. Sign-off's spec group took 5060 s and its faults group 870 s. From the run folders' file times on the loaded machine, the model bench took 632, 589 and 672 s of wall time at tt, slow_cold and fast_hot (four parallel ngspice runs each, most of it the four transistor loops of 100 to 130 us), the divider's Icarus bench 36 s and the flow 165 s. The planted fault of the model row reruns the model bench at every corner, which makes most of the faults group. The figures of every row that the earlier runs had were unchanged. A second CI run, on a clean clone of the commit that adds the divider benches' shared harness and the design review's updates (25 December, no other runs of ours), took 6047 s with the same figures and the same verdicts.

The CI run of 26 December (`.ci/run` on a clean clone of the commit that names the drift measure, which changes only the README and the datasheet; 8 cores, no other runs of ours on the machine) took 9083 s of wall time, 151 minutes: over the 120-minute limit and 5.0 times the 30-minute aim, with 65,485 s of user time. Sign-off's spec group took 7648 s and its faults group 1390 s, against 5060 s and 870 s on 25 December. The tt loop deck that this run wrote, run again alone on the idle machine afterwards under `/usr/bin/time`, took 619 s user and 6 s system for its 185 us, 338 s of one core per 100 us against the 60 s budget, with the same 121,733 saved time points as on 25 December. No circuit, deck or option changed, so the same work ran about 1.5 times slower on this machine than on the one of 25 December. The run ended SIGNOFF FAIL on the power row ("The power deck does not fit in a CI run").

## The planted comparator fault went uncaught on the extracted core

In the CI run of 24 December the planted fault (tests/faults/swapped_copy_gates.patch, the gates of the comparator's two copy stacks swapped) left function_tt passing, so that run ended SIGNOFF FAIL. The patch edits spice/kt_comparator.spice, but the loop bench now simulates kt_core from its extracted layout, which the patch did not touch. The layout script reads the schematic netlists, so the fault now names `build = "make all"`, which redraws kt_core from the patched netlist before the row runs.

## The first model fit missed the transistor loop by 2.3 %

The model bench fits rtl/kuttle_tick_model.sv from block runs at the corner and compares it with the transistor loop at code 32 over 0, 27, 50 and 70 C (benches/model.py). Its first version, at tt, gave 1.0898, 1.0670, 1.0672 and 1.0820 MHz against 1.0653, 1.0683, 1.0691 and 1.0681 MHz from the loop, 2.30 % against the 0.3 % row (signoff sim model, 25 December). Three causes were found and mended, one at a time.

- MP2's current is read from V(NC) through the fitted diode law, so the law's error goes into the effective Cs and into the comparator's balance ratio RHO. With BETA and V_T linear in temperature the law was 0.3 % off at 0 and 70 C, and the temperature laws of Cs and RHO could not follow it. BETA now follows (T / 300.15 K)^m and V_T and RHO are quadratic, and the model reproduces the block runs' balance within 0.01 % at all four temperatures.
- The node NC settles with a time constant near 5 us after the operating point, not the 1.5 us of MP2 and C_B alone, so the kt_core runs, averaged from 13 to 25 us, read the balance 0.2 % off. They now run 55 us and average from 40 us. The transistor loop from the model's lock rings for about 40 us (1 to 2 % fast in its first 10 us), so it now settles for 50 us before its 60 periods.
- Cs charges through sw1 slowly at slow_cold, where sw1 has about 0.1 V of overdrive, so the charge per period depends on how long PHI1 lasts. Clean phases of equal length put the model 0.31 % above the loop at slow_cold, 0 C, where the VCO's CLK is high for a little more than half the period. Two kt_core runs at slow_cold and 27 C moved the balance by -0.21 % for 52 % instead of 50 % of the period on PHI1 (direct runs, 25 December). The VCO runs now measure CLK's duty cycle, and the kt_core runs keep it.

The same bench with a real non-overlap generator clocked by a clean CLK in place of the clean phases gave the same balance within 0.002 % at tt and 27 C, so the generator itself does not need to be in the block runs.

## The divider's flow crashed on its ripple clocks

The flow script (flow/run.py) runs the kit's stock ORFS flow on kt_divider and then times the routed design at the slow and the fast Liberty corner, one OpenROAD session each. Declaring the ripple stages' divided clocks in the SDC from the start crashed clock tree synthesis with a segmentation fault in OpenROAD, even with the clock on the inverter after a register, and four or more chained stage clocks crashed timing-driven placement. The SDC now creates the divided clocks only once the tree is built, so the registers behind them are untimed until then.

With both corners loaded in one session, the repair after the clock tree saw -2.561 ns of hold slack at stage 8's data pin, which it could not mend, and it left eight delay cells in the netlist (6.7 % of the area). Timed one corner a session, that path has +0.058 ns. We kept the cells, since the routed netlist with them meets both rows. The flow's DRC counts no density rules, because the block's fill comes with the chip's. The deck finds 15 density items over the 107 um block when they are counted. Figures are from `signoff sim signoff/kuttle_tick.toml flow` (25 December): 0 violations, 18.756 ns of setup slack and 0.058 ns of hold slack.

## The flow bench timed out beside the transistor benches

The CI run on a clean clone of the commit that corrects the records of the restorer's capacitor (26 December, 8 cores) ended SIGNOFF FAIL after 6691 s of wall time: the flow bench's `make` had not ended after the 420 s that flow/run.py allowed it, so divider_route, divider_setup and divider_hold gave no value. Every other row gave the same verdict as in the CI run before it, and no run stopped. Alone the flow takes about 2.5 minutes on two threads (165 s in the CI run of 25 December), but sign-off runs it while the transistor benches hold every core, and the trim and model benches run several ngspice runs each. The flow's log of that run was not kept, so whether it was slow or hung is not known. The flow now has 1380 s and each later step 120 s, within the bench's limit, which is raised from 10 to 30 minutes.
