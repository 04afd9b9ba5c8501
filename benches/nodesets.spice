* ============================================================================
* nodesets.spice   Running-state guesses for DC operating points
* ============================================================================
* The bias cell also has a zero-current state, and where Newton fails ngspice
* takes a transient that can stop short of either state. A bench that takes
* an operating point with EN high places these cells on the nodes as it names
* them (xrunning_bias xbias.ngate xbias.pgate ... running_bias). ngspice
* carries each nodeset to the net on its port, and a port on a misspelt net
* gives a nodeset on a non-existent node, which minroc.oplog refuses.
*
* The ranges come from the running state at tt, slow_cold, fast_hot and the
* four crossing corners, over 1.62 to 1.98 V and codes 0 to 127, and for
* ngate from -40 to 85 C at each. ngate and pgate sit in the middle of their
* ranges, because a guess near one end sent an operating point at the other
* end to the transient fallback. Every other value is the one within its
* range from which Newton converged at the most corners.

* ----------------------------------------------------------------------------
* Guesses
* ----------------------------------------------------------------------------
* Parameters, so that a bench with many operating points can move them to its
* own first solution (alterparam, then reset).
.param ns_ngate={0.49}          $ unit V_GS in weak inversion, 0.41 (ff, 85 C) to 0.57 V (ss, -40 C)
.param ns_pgate={vdd - 0.87}    $ lvt mirror V_SG, 0.78 to 0.97 V under vdd
.param ns_cascode={0.66}        $ diode xmcb, 0.63 to 0.70 V
.param ns_nbias={0.65}          $ diode xmb, 0.60 to 0.67 V
.param ns_start={0.02}          $ the detector holds start within a few mV of ground
.param ns_p1d={vdd - 0.65}      $ xp1's V_SD under vdd, 0.50 to 0.80 V
.param ns_pcas={vdd - 1.11}     $ diode xpb, 1.08 to 1.15 V under vdd
.param ns_vg={vdd - 1.06}       $ rail less M0's degeneration and V_SG, 0.82 to 1.34 V under vdd
.param ns_cf={vdd - 1.06}       $ R_F carries no DC current, so cf sits at vg
.param ns_g1={vdd - 1.06}       $ the ramp source's gate takes vg before rdy and cf after it
.param ns_d0={0.80}             $ casg plus the cascode's V_SG, 0.78 to 1.02 V
.param ns_sense={0.6}           $ the loop holds the sensed tap at V_REF
.param ns_force={0.61}          $ sense plus the sense tree's drop, 0.60 to 0.68 V
.param ns_bot={0.37}            $ (I - I_P) R_P, 0.21 V at code 0 to 0.57 V at code 127

* Inner nodes, for the block benches that hold the bias and reference branch
* without the oscillator
.param ns_drain1=0.11 ns_drain2=0.11 ns_drain_ip=0.11 ns_rtop=0.07 ns_ramp={vdd} ns_late_b=0
.param ns_ib_cas={vdd - 1.05}
.param ns_ready={vdd} ns_ready_b=0 ns_pre={vdd - 1.06} ns_s0={vdd - 0.14} ns_s1={vdd - 0.14} ns_d1=0.88
.param ns_casg=0.39 ns_rail={vdd} ns_amp_tail={vdd - 0.30} ns_amp_n1=0.65 ns_amp_nd=0.65 ns_amp_nz=0.65

* ----------------------------------------------------------------------------
* Bias cell
* ----------------------------------------------------------------------------
.subckt running_bias ngate pgate cascode nbias start p1d pcas
.nodeset v(ngate)={ns_ngate} v(pgate)={ns_pgate} v(cascode)={ns_cascode}
.nodeset v(nbias)={ns_nbias} v(start)={ns_start} v(p1d)={ns_p1d} v(pcas)={ns_pcas}
.ends running_bias

* ----------------------------------------------------------------------------
* Reference op-amp, M0 and the string
* ----------------------------------------------------------------------------
.subckt running_branch vg cf g1 d0 sense force bot
.nodeset v(vg)={ns_vg} v(cf)={ns_cf} v(g1)={ns_g1} v(d0)={ns_d0}
.nodeset v(sense)={ns_sense} v(force)={ns_force} v(bot)={ns_bot}
.ends running_branch

* ----------------------------------------------------------------------------
* Inner nodes of the bias cell and the reference branch
* ----------------------------------------------------------------------------
.subckt running_detail drain1 drain2 drain_ip rtop ramp late_b ready ready_b ib_cas pre s0 s1 d1
+ casg rail amp_tail amp_n1 amp_nd amp_nz
.nodeset v(drain1)={ns_drain1} v(drain2)={ns_drain2} v(drain_ip)={ns_drain_ip} v(rtop)={ns_rtop}
.nodeset v(ramp)={ns_ramp} v(late_b)={ns_late_b} v(ready)={ns_ready} v(ready_b)={ns_ready_b}
.nodeset v(ib_cas)={ns_ib_cas}
.nodeset v(pre)={ns_pre} v(s0)={ns_s0} v(s1)={ns_s1} v(d1)={ns_d1}
.nodeset v(casg)={ns_casg} v(rail)={ns_rail} v(amp_tail)={ns_amp_tail} v(amp_n1)={ns_amp_n1}
.nodeset v(amp_nd)={ns_amp_nd} v(amp_nz)={ns_amp_nz}
.ends running_detail
