* ============================================================================
* minroc_ramp.spice   Ramp capacitors, steering and discharge
* ============================================================================

.subckt minroc_ramp iin r1 r2 st1 st2 dis1 dis2 vss

* ramp capacitors, 0.985 pF each, so that the typical corner trims near code
* 64 with the extracted core's switches, comparator and wiring on each ramp
* node; bottom plate grounded
xc1     r1 vss sky130_fd_pr__cap_mim_m3_1 w=22.04 l=22.04
xc2     r2 vss sky130_fd_pr__cap_mim_m3_1 w=22.04 l=22.04

* steering, NMOS because the ramps start near 0 V
xst1    iin st1 r1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst2    iin st2 r2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge, empties 1.25 pF from 0.7 V well inside the 40 ns rest
xdis1   r1 dis1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis2   r2 dis2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends minroc_ramp
