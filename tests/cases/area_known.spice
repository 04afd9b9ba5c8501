* ============================================================================
* area_known.spice   Small hierarchy with known device footprints
* ============================================================================

.subckt leaf a b vss cw=10 cl=10
xn      a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
xr      a b vss     sky130_fd_pr__res_high_po w=0.35 l=8
xc      a vss       sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
.ends leaf

.subckt minroc a b vss
xone    a b vss leaf cw=5 cl=4
xtwo    a b vss leaf
cwire   a vss 10f
.ends minroc
