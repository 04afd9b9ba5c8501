MINROC loop_int: integrator loop gain in both switch phases
* ============================================================================
* loop_int.sp   Integrator loop gain, and one charge transfer in the core
* ============================================================================
* The loop gain runs on a replica of the core's integrator (same op-amp
* instance, capacitors and switch), opened at the op-amp output by double
* injection. The transfer runs on the core itself.

.include $ROOT/benches/nodesets.spice

* ----------------------------------------------------------------------------
* Supply, reference, bias
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vrefs   vrefs 0     0.6
rref    vrefs vref  10k
xcf     vref  0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
ven     ens   0     {vdd}
ren     ens   en    1k
xbias   en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas bot vdd 0 minroc_bias
vbot    bot   0     0.38
xlref   ib_ref ib_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcas   ib_cas ib_cas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The core takes a bias cell of its own. Sharing one output between the
* replica and the core would run each op-amp on half its current.
xbiasc  en rdyc ib_refc ib_intc ib_c1c ib_c2c ib_casc bot vdd 0 minroc_bias
xlrefc  ib_refc ib_refc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcasc  ib_casc ib_casc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* running-state guesses of both bias cells
xrunning_bias   xbias.ngate xbias.pgate xbias.cascode xbias.nbias xbias.start xbias.p1d xbias.pcas running_bias
xrunning_biasc  xbiasc.ngate xbiasc.pgate xbiasc.cascode xbiasc.nbias xbiasc.start xbiasc.p1d xbiasc.pcas running_bias

* ----------------------------------------------------------------------------
* Integrator replica, opened at the op-amp output
* ----------------------------------------------------------------------------
xamp    vref  sum   drive ib_int vdd 0 minroc_opamp cw=16 cl=16
vprobe  vth   drive dc 0 ac 1
iprobe  0     vth   dc 0 ac 0
xcint   sum   vth   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* reset switch held open; 10 GOhm only sets the summing node's DC level
rdc     vth   sum   10g
xrst    sum   0     vth 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The replica follows V_REF at DC through the 10 GOhm, which Newton does not
* find from its own start.
.nodeset v(vth)=0.6 v(sum)=0.6
* Cs on its summing-node switch, closed in phase 1 and open in phase 2
vsw     gsw   0     {vdd}
xsw     cst   gsw   sum 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcs     cst   csb   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xbot    csb   vdd   0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* the other side's switch, open, and both comparators on V_TH
xsw2    cst2  0     sum 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcs2    cst2  0     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
vramp   rampn 0     0.3
xc1     rampn vth   c1 ib_c1 vdd 0 minroc_comp
xc2     rampn vth   c2 ib_c2 vdd 0 minroc_comp

* ----------------------------------------------------------------------------
* Core for one transfer
* ----------------------------------------------------------------------------
* Cs1 holds a peak 20 mV high on ramp 1, then joins the summing node.
vr1     r1s   0     pwl(0 0.62 60n 0.62)
rr1     r1s   r1    100
vr2     r2    0     0
xcore   r1 r2 vref s1sum s2sum s1ramp s2ramp s1bot s2bot rst ib_intc ib_c1c ib_c2c
+       k1 k2 vdd 0 minroc_core
vs1sum  s1sum 0     pwl(0 0 70n 0 70.5n {vdd})
vs2sum  s2sum 0     0
vs1ramp s1ramp 0    pwl(0 {vdd} 50n {vdd} 50.5n 0)
vs2ramp s2ramp 0    0
vs1bot  s1bot 0     pwl(0 {vdd} 45n {vdd} 45.5n 0 69n 0 69.5n {vdd})
vs2bot  s2bot 0     {vdd}
vrst    rst   0     0
.ic v(xcore.vth)=0.55 v(xcore.sum)=0.6

* With two bias cells the operating point at ss, -40 C and 1.62 V failed
* gmin stepping from the default 1e-12 S and came from the transient
* fallback; from 1e-13 S source stepping finds it.
.option gmin=1e-13

.control
set num_threads=1
set units=degrees
set pm_deg = 1000
op
let margin = 1000 * (v(xamp.tail) - max(v(xamp.n1), v(xamp.nd)) - abs(@m.xamp.xin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
set pair_margin_mv = $&margin

foreach phase 1 2
  if $phase = 2
    alter vsw dc = 0
  end
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1k 10g
  let tv = -v(drive)/v(vth)
  set tv_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1k 10g
  let idrive = -i(vprobe)
  let ti = -idrive/(idrive + 1)
  let tv = {$tv_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = vdb(t)
  let tph = cph(t)
  let pm = -1000
  let ugf = -1
  let k = 1
  while k < length(tdb)
    if tdb[k] <= 0
      let share = tdb[k-1]/(tdb[k-1] - tdb[k])
      let ugf = exp(ln(frequency[k-1]) + share*(ln(frequency[k]) - ln(frequency[k-1])))/1e6
      let pm = 180 + tph[k-1] + share*(tph[k] - tph[k-1])
      let k = length(tdb)
    end
    let k = k + 1
  end
  echo phase $phase: crossing $&ugf MHz, phase margin $&pm degrees
  if pm < $pm_deg
    set pm_deg = $&pm
  end
  if $phase = 1
    set ugf_mhz = $&ugf
  end
end

* one transfer: summing-node error 40 ns after Cs joins
option klu
tran 0.05n 115n
let vth0 = v(xcore.vth)[0]
meas tran vth_end find v(xcore.vth) at=110n
meas tran sum_end find v(xcore.sum) at=110n
meas tran ref_end find v(vref) at=110n
let residual = 1000 * (sum_end - ref_end)
let moved = 1000 * (vth_end - 0.55)
echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "pair_margin_mv = $pair_margin_mv"
echo "residual_mv = $&residual"
echo "vth_step_mv = $&moved"
.endc
.end
