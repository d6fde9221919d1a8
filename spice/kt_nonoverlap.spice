* Two non-overlapping phases from CLK, PHI1 while CLK is high
.subckt kt_nonoverlap CLK PHI1 PHI2 VDD VSS

* BIAS
XMREF VBN VSS VDD VDD sg13_lv_pmos w=0.15u l=350u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ about 17 nA, strong inversion at Vsg = VDD tracks the corners
XMBN VBN VBN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one finger of the delay sinks
XCDEC VBN VSS cap_cmim w=8u l=8u   $ about 0.1 pF, holds VBN while the sinks switch and settles in a few us; a MOS capacitor here stalled the transient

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
XD1 PHI1 E1 VBN VDD VSS kt_nonoverlap_delay
XD2 PHI2 E2 VBN VDD VSS kt_nonoverlap_delay
.ends kt_nonoverlap

* E follows PHI, its fall delayed by the gap
.subckt kt_nonoverlap_delay PHI E VBN VDD VSS
XMIP PB PHI VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIN PB PHI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* RAMP
XMXP X PB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ resets X high while PHI is high
XMXS X VBN S VSS sg13_lv_nmos w=1.05u l=4u ng=7 as=0.222p ad=0.222p ps=4.16u pd=4.16u   $ seven fingers of the XMBN unit set the ramp
XMXN S PB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ below the sink, so X takes no charge from S

* DETECTORS
* The always-on long pMOS above each detector limits its crowbar current while the input ramps.
XMALP AU VSS VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ about 0.5 uA
XMAP Y X AU VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ the strong side, trips near the nMOS threshold
XMBLP BU VSS VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBP E Y BU VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBN E Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends kt_nonoverlap_delay
