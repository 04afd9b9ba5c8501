* ============================================================================
* minroc_core.spice   Integrator, sampling capacitors and comparators
* ============================================================================
* Each sampling capacitor rides on its ramp, holds the peak once the current
* has moved to the other ramp, and then dumps its error charge into Cint.
* Bottom-plate switches open before the top-plate switches, so only the
* bottom switch's own injection reaches the held charge, and its dummy
* takes back most of that.

.subckt minroc_core r1 r2 vref s1sum s2sum s1ramp s2ramp s1bot s2bot rst
+ ib_int ib_c1 ib_c2 c1 c2 vdd vss

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
xint    vref sum vth ib_int vdd vss minroc_opamp cw=16 cl=16
* Cint 0.50 pF, top plate on the summing node
xcint   sum vth sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* reset short, V_TH follows V_REF until ready
xrst    sum rst vth vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Sampling capacitors, 0.25 pF each
* ----------------------------------------------------------------------------
xcs1    cs1t cs1b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2    cs2t cs2b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* top-plate switches, wide so Cs tracks its ramp within 1 ns of steering
xs1r    r1 s1ramp cs1t vss   sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2r    r2 s2ramp cs2t vss   sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1s    cs1t s1sum sum vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2s    cs2t s2sum sum vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bottom-plate switches with half-size dummies on the floating side
xs1b    cs1b s1bot vss vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2b    cs2b s2bot vss vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1b    cs1b s1botn cs1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2b    cs2b s2botn cs2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* local inverters keep the dummy edge on top of the switch edge
xi1n    s1botn s1bot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p    s1botn s1bot vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n    s2botn s2bot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p    s2botn s2bot vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Comparators, ramp against V_TH
* ----------------------------------------------------------------------------
xcmp1   r1 vth c1 ib_c1 vdd vss minroc_comp
xcmp2   r2 vth c2 ib_c2 vdd vss minroc_comp

.ends minroc_core
