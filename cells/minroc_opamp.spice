* ============================================================================
* minroc_opamp.spice   Two-stage Miller op-amp, per-instance compensation
* ============================================================================
* The cell draws ten times the current sunk from ib: one share in the bias
* diode, four in the tail and five in the second stage.

.subckt minroc_opamp inp inn out ib vdd vss cw=10 cl=10 lz=16

* ----------------------------------------------------------------------------
* Bias mirror, unit 24/1.5 um per share of I_B
* ----------------------------------------------------------------------------
* Wide lvt units keep V_DSAT near 0.1 V, so the tail stays saturated with the
* inputs at 0.7 V on 1.62 V at ss and -40 C.
xbias   ib    ib    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=24  l=1.5 nf=1  ad=6.96  as=6.96  pd=48.58 ps=48.58  $ one unit, V(ib) near 0.85 V at slow_cold
xtail   tail  ib    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=96  l=1.5 nf=4  ad=27.84 as=27.84 pd=194.3 ps=194.3  $ four units, 4 I_B
xload   out   ib    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=5  ad=34.8  as=34.8  pd=242.9 ps=242.9  $ five units, 5 I_B

* ----------------------------------------------------------------------------
* Input pair and mirror load
* ----------------------------------------------------------------------------
* The pair's wells sit at vdd. Body effect at low common mode lifts the
* sources, which keeps the pair saturated down to 0.1 V.
xin1    n1    inp   tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=12 ad=34.8  as=34.8  pd=247   ps=247    $ 180 um2 for 1.15 mV pair sigma, weak inversion for gm
xin2    nd    inn   tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=12 ad=34.8  as=34.8  pd=247   ps=247    $ matched to xin1
xmd     nd    nd    vss   vss   sky130_fd_pr__nfet_01v8     w=24  l=4   nf=3  ad=6.96  as=6.96  pd=49.74 ps=49.74  $ 96 um2 for about 0.45 mV at the input, W/L 6 keeps V_GS low
xmo     n1    nd    vss   vss   sky130_fd_pr__nfet_01v8     w=24  l=4   nf=3  ad=6.96  as=6.96  pd=49.74 ps=49.74  $ matched to xmd

* ----------------------------------------------------------------------------
* Second stage and compensation
* ----------------------------------------------------------------------------
* xdrv is sized so its V_GS at 5 I_B is close to the mirror's, which holds the
* systematic offset under 0.5 mV. Rz of about 8 kOhm puts the Miller zero in
* the left half plane, where it also offsets the mirror pole near 25 MHz.
xdrv    out   n1    vss   vss   sky130_fd_pr__nfet_01v8     w=40  l=1   nf=5  ad=11.6  as=11.6  pd=82.9  ps=82.9   $ V_DSAT under 0.15 V at 5 I_B, short channel for the output pole
xrz     n1    nz    vss         sky130_fd_pr__res_high_po   w=0.69 l={lz}                                          $ nulling resistor
xcc     nz    out               sky130_fd_pr__cap_mim_m3_1  w={cw} l={cl}                                          $ Miller capacitor, per instance

.ends minroc_opamp
