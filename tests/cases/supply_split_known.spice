* ============================================================================
* supply_split_known.spice   Top cell with known supply connections
* ============================================================================
* Each block's vdd pin moves to a port of its own. xtrim runs on to a second
* line, xramp has no vdd pin, and xpull is a device of the top cell, so it
* stays on vdd. The cell before minroc must be left alone.
.subckt other vdd vss
xbias   vdd vss vdd minroc_bias
.ends other

.subckt minroc vdd vss en clk params: size=1
xbias   en rdy vdd vss minroc_bias
xiref   rdy iout vdd vss minroc_iref
xtrim   iout t0
+       vdd vss minroc_trim
xramp   iout r1 vss minroc_ramp
xcore   r1 c1 vdd vss minroc_core  $ wiring from the extraction
xlogic  en rdy c1 clk vdd vss minroc_logic
xpull   clk vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
cw_clk  clk vss 5f
.ends minroc
