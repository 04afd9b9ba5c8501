* ============================================================================
* minroc.spice   MINROC top level
* ============================================================================

.subckt minroc vdd vss vref en trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ test gate clk sdo

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias   bias_en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas bot vdd vss minroc_bias
xiref   vref sense force bot iramp ib_ref ib_cas bias_en rdy vdd vss minroc_iref
xtrim   force sense bot trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss
+       minroc_trim
xramp   iramp r1 r2 st1 st2 dis1 dis2 s1ramp s2ramp vdd vss minroc_ramp
xcore   r1 r2 vref s1sum s2sum s1ramp s2ramp s1bot s2bot rst ib_int ib_c1 ib_c2
+       c1 c2 vdd vss minroc_core
xlogic  en rdy c1 c2 clk bias_en st1 st2 dis1 dis2 s1sum s2sum s1ramp s2ramp
+       s1bot s2bot rst vdd vss minroc_logic

* ----------------------------------------------------------------------------
* Serial output
* ----------------------------------------------------------------------------
* SDO is held low here; the test counter drives it in the digital top.
xsdon   sdo vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Nets that enter the core (r1, r2, vref, c1, c2) take their wiring from the
* core's extraction, since the ramp capacitors and the logic abut its pins.
cw_iramp iramp  vss 15f
cw_sense sense  vss 8f
cw_force force  vss 10f
cw_bot   bot    vss 10f

.ends minroc
