* ============================================================================
* core_wiring_known.spice   Extracted core with known ramp wiring
* ============================================================================
* By hand, r1 carries 2.5 + 3.0 + 1.5 + 0.25 + 0.25 = 7.5 fF and r2 carries
* 1.5 + 4.75 + 5.0 = 11.25 fF. r10 and the device's own terminals must not count.
.subckt minroc_core r1 r2 r10 c1 vss
X0 xcmp1_stage1 r1 xcmp1_tail xcmp1_tail sky130_fd_pr__pfet_01v8_lvt
+ ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.35
X1 r2 s2ramp cs2t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Cw0 r1 vss 2.5e-15
Cw1 vss r1 3f
Cw2 r1 r2 1.5e-15
Cw3 r1 c1 250a
Cw4 r1__2 vss 0.25fF
Cw5 r2 vss 4.75e-15
Cw6 xcmp2_tail r2 5e-15
Cw7 r10 vss 9e-15
Cw8 c1 vss 2e-15
.ends minroc_core
