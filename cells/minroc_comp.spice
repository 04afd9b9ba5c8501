* ============================================================================
* minroc_comp.spice   Two-stage continuous-time ramp comparator
* ============================================================================
* The pair's inn side carries the diode of the NMOS mirror, so the threshold
* input only sees a node that barely moves and kickback onto inn stays small.
* Every NMOS of the first two stages is the same 3/1 device at the same
* current, so the gain stage adds no systematic offset at any corner.

.subckt minroc_comp inp inn out ib vdd vss

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
xbias    ib     ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58 $ diode for I_B, wide for low V_DSAT
xtail_a  tail   ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58 $ tail 3 x I_B, saturated at 0.6 V input on 1.62 V at slow_cold
xtail_b  tail   ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58 $ tail unit
xtail_c  tail   ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58 $ tail unit

* ----------------------------------------------------------------------------
* Input pair and mirror load
* ----------------------------------------------------------------------------
* The pair's well is on vdd, not on the tail. Body effect lifts its |V_T| by
* 0.1 to 0.2 V, so the tail rises and the pair stays saturated at the V_TH
* that the loop settles at (about 0.52 V on ff at 85 C).
xpair_p  stage1 inp    tail   vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 0.35 um2, a few fF of ramp load; the loop cancels its offset
xpair_n  mirror inn    tail   vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ matches xpair_p
xload_m  mirror mirror vss    vss  sky130_fd_pr__nfet_01v8_lvt w=3  l=1   ad=0.87  as=0.87  pd=6.58  ps=6.58  $ low V_GS for pair headroom on ff at 85 C, 3 um2 for offset
xload_o  stage1 mirror vss    vss  sky130_fd_pr__nfet_01v8_lvt w=3  l=1   ad=0.87  as=0.87  pd=6.58  ps=6.58  $ matches xload_m

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
xgain    stage2 stage1 vss    vss  sky130_fd_pr__nfet_01v8_lvt w=3  l=1   ad=0.87  as=0.87  pd=6.58  ps=6.58  $ copy of xload_o, small gate on stage1
xsource  stage2 ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 $ 1.5 x I_B, equal to the load's current

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
xinv1_n  buffer stage2 vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on stage2
xinv1_p  buffer stage2 vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail trip
xinv2_n  out    buffer vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 20 fF fall under 0.2 ns at slow_cold
xinv2_p  out    buffer vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ 20 fF rise under 0.2 ns at slow_cold

.ends minroc_comp
