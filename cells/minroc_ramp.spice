* ============================================================================
* minroc_ramp.spice   Ramp capacitors, steering, discharge and dummies
* ============================================================================

.subckt minroc_ramp iin r1 r2 st1 st2 dis1 dis2 s1ramp s2ramp vdd vss

* ramp capacitors, 0.955 pF each, so that the typical corner trims near code
* 64 with the extracted core's switches, comparator and wiring and the
* dummies below on each ramp node; bottom plate grounded
xc1     r1 vss sky130_fd_pr__cap_mim_m3_1 w=21.70 l=21.70
xc2     r2 vss sky130_fd_pr__cap_mim_m3_1 w=21.70 l=21.70

* steering, NMOS because the ramps start near 0 V
xst1    iin st1 r1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst2    iin st2 r2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge, empties 1.25 pF from 0.7 V well inside the 40 ns rest
xdis1   r1 dis1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis2   r2 dis2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Dummies on the ramp nodes
* ----------------------------------------------------------------------------
* Charge that a switch puts on a ramp between its discharge and its sample
* follows VDD and moves the period. Each dummy cancels it on the opposite
* edge, and the dummy's other edge falls after the peak is held.

* local inverters keep each dummy edge on top of its switch edge
xi1dn   dis1n dis1 vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1dp   dis1n dis1 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2dn   dis2n dis2 vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2dp   dis2n dis2 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1rn   s1rampn s1ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1rp   s1rampn s1ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2rn   s2rampn s2ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2rp   s2rampn s2ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* discharge dummies, half the discharge switch, because the other half of
* its channel goes to VSS when it opens
xdd1    r1 dis1n r1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdd2    r2 dis2n r2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Join dummies for the core's top-plate switches (4/0.15 um), whose channel
* and overlap charge land on the ramp and Cs as Cs joins. They are sized
* past that charge, because the dump switch and the bottom plate leave a
* charge of the same sign in the integrator that no dummy on the ramp can
* reach one for one. 6 um nulls the switching part on the whole oscillator
* within 0.12 %/V at every corner and temperature, 3 um leaves +0.75 %/V at tt.
xjd1    r1 s1rampn r1 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xjd2    r2 s2rampn r2 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends minroc_ramp
