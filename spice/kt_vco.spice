* Current-starved ring oscillator, a higher VCTRL gives a lower frequency
.subckt kt_vco VCTRL CLK VDD VDDO VSS

* CONTROL STAGE
XR1 VDD NS1 VDD rhigh w=0.5u l=29.83u b=9   $ 0.9 Mohm, about 20 mV at lock, sets the gain near 10 MHz/V
XM1 ND VCTRL NS1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ moderate inversion at lock, so lock falls near 0.68 V
XMC1 NC1 VSS ND VDD sg13_lv_pmos w=0.15u l=38u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ clamp, strong inversion at Vsg near VDD holds the top frequency near 2.7 MHz at every corner
XMC2 VBN VSS NC1 VDD sg13_lv_pmos w=0.15u l=38u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BIAS MIRRORS
XM2 VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ same unit as every nMOS starving device
XM3 VBP VBN VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 VBP VBP VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ same unit as every pMOS starving device

* RING
XS0 A6 A0 VBP VBN VDD VSS kt_vco_stage
XS1 A0 A1 VBP VBN VDD VSS kt_vco_stage
XS2 A1 A2 VBP VBN VDD VSS kt_vco_stage
XS3 A2 A3 VBP VBN VDD VSS kt_vco_stage
XS4 A3 A4 VBP VBN VDD VSS kt_vco_stage
XS5 A4 A5 VBP VBN VDD VSS kt_vco_stage
XS6 A5 A6 VBP VBN VDD VSS kt_vco_stage

* LEVEL RESTORER
* The first two stages are starved as well, so a 140 ns ring edge never meets a plain inverter.
XMR1PS R1P VBP VDDO VDDO sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ four ring units, the edge on R1 is four times faster
XMR1P R1 A6 R1P VDDO sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum, the ring node sees little load
XMR1N R1 A6 R1N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR1NS R1N VBN VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCR1 R1 VSS cap_cmim w=1.8u l=1.8u   $ 5.1 fF, ten times the bare node; keeps R1 from swinging within one solver step, whose kick back into A6 through XMR1P/XMR1N's overlap stopped runs; the restorer's power rose 16 nW at tt
XMR2PS R2P VBP VDDO VDDO sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ short, several ring units; twice this width kicks VBP hard enough to stall the transient
XMR2P R2 R1 R2P VDDO sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2N R2 R1 R2N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2NS R2N VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3P R3 R2 VDDO VDDO sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ slightly long, caps the current while R2 is mid-rail
XMR3N R3 R2 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCR3 R3 VSS cap_cmim w=1.8u l=1.8u   $ 5.1 fF, as on R1: slows R3's edge, which kicks back through XMR3P/XMR3N's overlap into R2, a node that only the starved second stage holds

* OUTPUT
XMOP CLK R3 VDDO VDDO sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ about 1 ns edges on the CLK load, 2.5 ns at ss and 1.1 V
XMON CLK R3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends kt_vco

* One starved inverter of the ring
.subckt kt_vco_stage IN OUT VBP VBN VDD VSS
XMPS P VBP VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ mirror of XM4, long enough to match
XMP OUT IN P VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ its gate is most of the node capacitance
XMN OUT IN N VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNS N VBN VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ mirror of XM2
.ends kt_vco_stage
