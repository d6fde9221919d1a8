* Start-up pull of VCTRL after a dead-supply ramp, released after a count of clock cycles
* Cc holds VCTRL at VDD through the ramp, where the VCO stands still. XMK pulls VCTRL down to about
* one pMOS threshold, under the lock point, while P is high. P rises with VDD through CP and is
* discharged by a switched capacitor on PHI1 and PHI2, so the release comes a number of clock
* cycles after the VCO starts, at every corner. A supply step moves P by at most the step, so it
* never re-arms once released.
.subckt kt_startup VCTRL PHI1 PHI2 VDD VSS

* ARMING NODE
XCP P VDD cap_cmim w=24u l=24u   $ about 0.9 pF, follows VDD up
XSA P PHI1 Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum, charge sharing only
XSB Q PHI2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCQ Q VSS cap_cmim w=7u l=7u   $ CP/CQ near 12, P halves in about 8 cycles

* RELEASE
XIP PB P VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ long, P falls slowly through the threshold
XIN PB P VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PULL
XMK VSS PB VCTRL VCTRL sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ source follower in its own well, stops one threshold above VSS
.ends kt_startup
