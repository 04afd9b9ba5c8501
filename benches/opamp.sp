MINROC op-amp as the integrator, loop gain and settling
* ============================================================================
* opamp.sp   Op-amp in the integrator loop at I_B = 5 uA
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd       vdd     0       {vdd}
vss       vss     0       0
rbias     ib      ibsink  1k
ibias     ibsink  0       5u

* ----------------------------------------------------------------------------
* Reference input and its filter
* ----------------------------------------------------------------------------
vref      ref     0       0.6
rref      ref     inp     10k
xfilter   inp     vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ----------------------------------------------------------------------------
* Op-amp and loop probe
* ----------------------------------------------------------------------------
* The probe injects a voltage, then a current, at the output, so the loop
* gain keeps the output's real load (Middlebrook's double injection).
xdut      inp     inn     drive   ib  vdd  vss  minroc_opamp cw=16 cl=16
vprobe    out     drive   dc 0 ac 1
iprobe    0       out     dc 0 ac 0

* ----------------------------------------------------------------------------
* Integrator network
* ----------------------------------------------------------------------------
* rdc only sets the summing node's DC level, as the reset switch does. The
* step on the far plate of Cs stands in for one charge transfer.
xcint     inn     out     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
rdc       out     inn     1g
csum      inn     0       30f
ccomp     out     0       30f
rswitch   inn     top     2k
xcs       top     bottom  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
vstep     bottom  0       pwl(0 0 20n 0 21n 50m)

.control
set num_threads=1
set units=degrees

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let margin1 = v(xdut.tail) - v(xdut.n1) - abs(@m.xdut.xin1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin2 = v(xdut.tail) - v(xdut.nd) - abs(@m.xdut.xin2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin  = 1e3*min(margin1, margin2)
let current = -1e6*i(vdd)
set pair_margin_mv = $&margin
set idd_ua = $&current

* ----------------------------------------------------------------------------
* Loop gain, Cs joined and Cs open
* ----------------------------------------------------------------------------
* Every figure starts at -1 so that a crossing that is not found fails.
set pm_deg  = 1000
set ugf_mhz = -1
set gain_db = -1
foreach phase 1 2
  if $phase = 2
    alter rswitch resistance=1e12
  end

  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 50 1 10g
  let tv   = -v(drive)/v(out)
  let av   = -v(drive)/(v(inn) - v(inp))
  let gain = vdb(av)[0]
  set gain_phase = $&gain
  set tv_plot = $curplot

  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 50 1 10g
  let idrive = -i(vprobe)
  let ti  = -idrive/(idrive + 1)
  let tv  = {$tv_plot}.tv
  let t   = (tv*ti - 1)/(tv + ti + 2)
  let tdb = vdb(t)
  let tph = cph(t)

  let ugf = -1
  let pm  = -1
  let k   = 1
  while k < length(tdb)
    if tdb[k] <= 0
      let share = tdb[k-1]/(tdb[k-1] - tdb[k])
      let ugf = exp(ln(frequency[k-1]) + share*(ln(frequency[k]) - ln(frequency[k-1])))/1e6
      let pm  = 180 + tph[k-1] + share*(tph[k] - tph[k-1])
      let k   = length(tdb)
    end
    let k = k + 1
  end

  if pm < $pm_deg
    set pm_deg = $&pm
  end
  if $phase = 1
    set ugf_mhz = $&ugf
    set gain_db = $gain_phase
  end
  if $phase = 1
    set state = joined
  else
    set state = open
  end
  echo Cs $state: loop crossing $&ugf MHz, phase margin $&pm degrees
end
alter rswitch resistance=2k

* ----------------------------------------------------------------------------
* Settling of one transfer
* ----------------------------------------------------------------------------
* tau_ns runs from the step's midpoint to the last crossing of 63.2 % of the
* output's final move, so ringing counts against it.
tran 20p 150n
linearize v(out)
let vstart = v(out)[950]
let vend   = v(out)[7500]
let target = vstart + 0.632*(vend - vstart)
let tau = -1
let k   = 7500
while k > 1030
  if (v(out)[k] - target)*(v(out)[k-1] - target) <= 0
    let tau = (time[k] - 20.5n)*1e9
    let k   = 0
  end
  let k = k - 1
end
set tau_ns = $&tau

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo gain_db = $gain_db
echo ugf_mhz = $ugf_mhz
echo pm_deg = $pm_deg
echo tau_ns = $tau_ns
echo pair_margin_mv = $pair_margin_mv
echo idd_ua = $idd_ua
.endc
.end
