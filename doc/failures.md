# Design failures

Each entry is a failure met while designing, with its cause and fix. Attempts at a row of the specification that is still missed are numbered under that row.

## Comparator sink lost 15 % of its current at the lock point

The first kt_comparator mirrored the I_BIAS copy into VCTRL with a single nMOS of W = 4 um and L = 25 um. A DC run of the comparator alone at tt (NR and NC both at 0.4905 V, VCTRL swept from 0.3 to 1.0 V) showed a net 20 nA into the sink at VCTRL = 0.8 V, 15 % of the 137 nA branch. The device sits in weak inversion at 0.22 V of gate voltage, and there it loses 2.6 % of its current for every 100 mV of drain voltage. A 100 us loop run with this comparator, and a first-cut VCO, ended near 1.4 MHz against the 1.07 MHz of 1/(R·Cs).

Fix: a cascoded sink. Both sides are four W = 4 um, L = 40 um devices in series under a W = 4 um, L = 2 um cascode, with the input side self-biased. The same DC run now gives under 1 nA of imbalance from 0.4 to 0.8 V, and the sink stays flat within 0.02 % per 100 mV above 0.4 V at tt, ss and ff.

## The resistor array dominates the run time

kt_rtrim builds R0 from 125 unit composites, 376 rsil and rhigh devices in all. A loop run at tt spent about 85 of its 137 CPU seconds for 100 us in the array, measured by replacing the array with one ideal resistor in a scratch copy of the deck (51 s).

We tried R0 as five long composites of 25 units, and then as 25 composites of five units, each stretched to the resistance of its units at typ. trim_dc gave the same R(0), R(32) and R(63) within 0.01 %, but loop runs with either stopped with "timestep too small" at the MP1 node (NR) after 100 to 220 us, and the run with single units did not. R0 is back to single units, and the run time stays as it is (see the run times in the design review).

## Start-up from a dead supply took 164 us at typical

With all of Cc and C_B returned to VDD, a 10 us supply ramp leaves VCTRL and the MP2 node at VDD, so the VCO stays off until the comparator has pulled VCTRL down at 13.7 mV/us, and the late fall of the MP2 node then lets f overshoot to 2.5 MHz. A scratch run at tt, with a first-cut VCO, settled within 1 % at 164 us against the 150 us row.

Fix: Cc is split three fifths to VDD and two fifths to VSS, and C_B evenly between the rails, so that both nodes come up near their lock values. The same scratch run settled at 119 us. The change was reviewed before it was built (CR-1 to CR-3 in the design review). The startup bench holds the row at every corner.

## The divider netlist stops second-order runs

With ngspice's second-order gear, runs that contain the synthesised divider stop with "timestep too small" at random CLK edges, in the divider block bench and in every loop run that held the divider (at 5.7 to 11 us). First-order gear (maxord=1) runs the divider bench, but a loop run with the divider then crept at about 1 us of simulated time a minute and stopped at 11 us.

Fix for now: the loop, trim, supply, mismatch, startup and stability decks load CLK with 11 fF for the divider's four clock pins (2.77 fF each in the kit's typical Liberty), and only the power deck runs the netlist, at first order. The divider on the real CLK at every corner stays open on the pending list.

## The non-overlap generator and the loop stopped at the MP1 node

Runs of the whole loop with the first configuration (second-order gear, no shunt) stopped with "timestep too small" at PHI1, PHI2 or the MP1 node within the first 20 us. A shunt of 1e12 ohm on every node (rshunt, 1.2 pA at 1.2 V, well under the 3 pA to 0.4 nA of switch leakage that the converter is designed around) let one scratch loop run reach 160 us at tt, but the first CI run still stopped at the MP1 node in every loop and supply run (tt at 12.8 us, slow_cold at 33 us). Removing the leakage dummy, a 1 pF linear capacitor on the MP1 node, and trtol = 3 each moved the stop later and none removed it. A charge tolerance of 1e-15 C (chgtol, ten times below the default) ran the slow_cold loop to 160 us at 1.4 times the CPU time, and is now set for every run. The cause inside the models was not found.
