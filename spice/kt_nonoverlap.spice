* Two non-overlapping phases from CLK, PHI1 while CLK is high
* Each phase's NOR waits for the other phase, delayed by a long-channel inverter and a short one,
* to fall, so the gap holds whatever the CLK edge. A starved ramp with a threshold detector gave a
* 14 ns gap on less power, but stopped transient runs at its switching point. Each delay is
* two inverters, since every transistor and every edge costs time in every loop run.
.subckt kt_nonoverlap CLK PHI1 PHI2 VDD VSS

* PHASE GATES
XMI0P CLKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI0N CLKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG1PA G1 CLKB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ the NOR drives the phase load itself
XMG1PB PHI1 E2 G1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMG1NA PHI1 CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG1NB PHI1 E2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG2PA G2 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMG2PB PHI2 E1 G2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMG2NA PHI2 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG2NB PHI2 E1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* DELAYS
XD1 PHI1 E1 VDD VSS kt_nonoverlap_delay
XD2 PHI2 E2 VDD VSS kt_nonoverlap_delay
.ends kt_nonoverlap

* E follows PHI, so the gap between the phases is about 3.9 ns (3.5 ns at fast_hot, 4.9 ns at slow_cold)
.subckt kt_nonoverlap_delay PHI E VDD VSS
XMP1 D1 PHI VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ L = 6 um: its weak drive sets the delay, and with only the short inverter as its load one stage gives the gap that three of 2 um gave
XMN1 D1 PHI VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP4 E D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ short, squares the edge into the NOR
XMN4 E D1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends kt_nonoverlap_delay
