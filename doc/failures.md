# Design failures

Each entry is a failure met while designing, with its cause and fix. Attempts at a row of the specification that is still missed are numbered under that row.

## Comparator sink lost 15 % of its current at the lock point

The first kt_comparator mirrored the I_BIAS copy into VCTRL with a single nMOS of W = 4 um and L = 25 um. A DC run of the comparator alone at tt (NR and NC both at 0.4905 V, VCTRL swept from 0.3 to 1.0 V) showed a net 20 nA into the sink at VCTRL = 0.8 V, 15 % of the 137 nA branch. The device sits in weak inversion at 0.22 V of gate voltage, and there it loses 2.6 % of its current for every 100 mV of drain voltage. A 100 us loop run with this comparator, and a first-cut VCO, ended near 1.4 MHz against the 1.07 MHz of 1/(R·Cs).

Fix: a cascoded sink. Both sides are four W = 4 um, L = 40 um devices in series under a W = 4 um, L = 2 um cascode, with the input side self-biased. The same DC run now gives under 1 nA of imbalance from 0.4 to 0.8 V, and the sink stays flat within 0.02 % per 100 mV above 0.4 V at tt, ss and ff.

## The resistor array dominated the run time

The first kt_rtrim netlist built R0 from 125 unit composites, 376 rsil and rhigh devices in all. A loop run at tt spent about 85 of its 137 CPU seconds for 100 us in the array, measured by replacing the array with one ideal resistor in a scratch copy of the deck (51 s).

Fix: R0 is never switched, so it is now five long composites of 25 units each, stretched to the resistance of 25 units at typ because a long piece has fewer contacts. The trim segments keep single units so that the steps at the carries stay exact. trim_dc at tt gives the same R(0), R(32) and R(63) within 0.01 %.
