MINROC loop_ref: reference loop gain at codes 0, 64 and 127
* ============================================================================
* loop_ref.sp   Reference loop gain by double injection at the sense node
* ============================================================================

.include $ROOT/cells/minroc_iref.spice
.include $ROOT/benches/nodesets.spice

* ----------------------------------------------------------------------------
* Supply, reference, enable, trim pins
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vrefs   vrefs 0     0.6
rref    vrefs vref  10k
ven     ens   0     {vdd}
ren     ens   en    1k
vt0     ts0   0     0
vt1     ts1   0     0
vt2     ts2   0     0
vt3     ts3   0     0
vt4     ts4   0     0
vt5     ts5   0     0
vt6     ts6   0     0
rt0     ts0   t0    1k
rt1     ts1   t1    1k
rt2     ts2   t2    1k
rt3     ts3   t3    1k
rt4     ts4   t4    1k
rt5     ts5   t5    1k
rt6     ts6   t6    1k

* ----------------------------------------------------------------------------
* Reference branch, loop opened at the sense node
* ----------------------------------------------------------------------------
* vprobe and iprobe inject a voltage, then a current, between the sense tree
* and the op-amp input (Middlebrook), so both sides keep their real loads.
xbias   en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas bot vdd 0 minroc_bias
xiref   vref sense_amp force bot iout ib_ref ib_cas en rdy_in vdd 0 minroc_iref
xtrim   force sense bot t0 t1 t2 t3 t4 t5 t6 vdd 0 minroc_trim
vprobe  sense_amp sense dc 0 ac 1
iprobe  0 sense_amp dc 0 ac 0
* rdy_in selects the loop before ready (gate filter shorted) or after it
vrdy    rdys  0     {vdd}
rrdy    rdys  rdy_in 1k
xlint   ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc1    ib_c1 ib_c1 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc2    ib_c2 ib_c2 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp source into the steering switch and a ramp capacitor at mid swing
xst     iout vdd ramp 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vramp   ramp  0     0.4

* Running-state guesses. ngspice's transient fallback could leave the AC
* analysis on an unsettled point, and a run that takes it is refused.
xrunning_bias   xbias.ngate xbias.pgate xbias.cascode xbias.nbias xbias.start xbias.p1d xbias.pcas running_bias
xrunning_branch xiref.vg xiref.cf xiref.g1 xiref.d0 sense force bot running_branch

.control
set num_threads=1
set units=degrees
set pm_worst = 1000
op
let supply = v(vdd)
set supply = $&supply
foreach ready 1 0
  let level = $ready * $supply
  alter vrdy dc = level
  foreach code 0 64 127
    op
    let high = v(vdd)
    let rest = $code
    let bit = rest - 2 * floor(rest / 2)
    alter vt0 dc = bit * high
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alter vt1 dc = bit * high
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alter vt2 dc = bit * high
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alter vt3 dc = bit * high
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alter vt4 dc = bit * high
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alter vt5 dc = bit * high
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alter vt6 dc = bit * high

    op
    let tailroom = v(xiref.xamp.tail) - max(v(xiref.xamp.n1), v(xiref.xamp.nd))
    let margin = 1000 * (tailroom - abs(@m.xiref.xamp.xin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    set margin = $&margin

    alter vprobe acmag=1
    alter iprobe acmag=0
    ac dec 40 1k 1g
    let tv = -v(sense)/v(sense_amp)
    set tv_plot = $curplot
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 40 1k 1g
    let idrive = -i(vprobe)
    let ti = -idrive/(idrive + 1)
    let tv = {$tv_plot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = vdb(t)
    let tph = cph(t)

  * first 0 dB crossing, interpolated; stays at -1000 if none is found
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
    echo ready $ready, code $code: crossing $&ugf MHz, phase margin $&pm degrees, pair margin $margin mV
    if pm < $pm_worst
      set pm_worst = $&pm
    end
    if $code = 64 & $ready = 1
      let gain = tdb[0]
      set gain64 = $&gain
      set ugf64 = $&ugf
      set margin64 = $margin
    end
  end
end
echo "pm_deg = $pm_worst"
echo "gain_code64_db = $gain64"
echo "ugf_code64_mhz = $ugf64"
echo "pair_margin_mv = $margin64"
.endc
.end
