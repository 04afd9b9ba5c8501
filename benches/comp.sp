minroc_comp testbench
* ============================================================================
* comp.sp   Comparator delay, reset, current and headroom
* ============================================================================

.param vth=0.6

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The load and the bias reference have their own supplies, so that idd_ua
* holds only the comparator (the 5 uA into ib included).

vdd      vdd    0      {vdd}
vload    vddl   0      {vdd}
vaux     vaux   0      {vdd}

ibias    vaux   sink   5u
xsink_d  sink   sink   0    0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_o  ib     sink   0    0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Ramp and threshold
* ----------------------------------------------------------------------------
* Three ramps of 130 ns: a step to 0.1 V as after charge sharing, 10 mV/ns to
* 0.75 V, a hold, then a 2 ns discharge. vhold puts inp on the threshold for
* the operating point and is set to zero before the transient.

vramp    base   0      pwl(0 0 10n 0 11n 0.1 76n 0.75 90n 0.75 92n 0 140n 0) r=10n
vhold    drive  base   {vth}
rramp    drive  inp    1k
cramp    inp    0      1.25p

vthr     thr    0      {vth}
rthr     thr    inn    10k
cthr     inn    0      1p

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------

xdut     inp    inn    out  ib   vdd  0    minroc_comp

xload_n  load   out    0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_p  load   out    vddl vddl sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwire    out    0      3f

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* The first ramp starts from the operating point and the later two from the
* reset state, so delay_shift_ps shows any memory of the previous cycle.

.control
op
let margin_p = abs(@m.xdut.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_n = abs(@m.xdut.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_t = abs(@m.xdut.xtail_a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtail_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_mv = 1000 * min(margin_p, margin_n)
let tail_mv = 1000 * margin_t
echo "pair_margin_mv = $&pair_mv"
echo "tail_margin_mv = $&tail_mv"

alter vhold dc=0
save v(inp) v(inn) v(thr) v(out) v(vdd) i(vdd)
tran 20p 400n

* crossings
* Every result starts at an impossible value, so a measure that finds nothing
* prints as failed instead of keeping an old number. The measures' own output
* goes to /dev/null, so only the figures below print as name = value.
let diff = v(inp) - v(inn)
let level = v(out) / v(vdd)
let kick = abs(v(inn) - v(thr))
let cross1 = -1
let cross2 = -1
let cross3 = -1
let fall2 = -1
let rise1 = -1
let rise2 = -1
let rise3 = -1
let drop2 = -1
let edge_up10 = -1
let edge_up90 = -1
let edge_down90 = -1
let edge_down10 = -1
let current = 1
let kick_max = -1
meas tran cross1 when diff=0 rise=1 > /dev/null
meas tran cross2 when diff=0 rise=2 > /dev/null
meas tran cross3 when diff=0 rise=3 > /dev/null
meas tran fall2 when diff=0 fall=2 > /dev/null
meas tran rise1 when level=0.5 rise=1 > /dev/null
meas tran rise2 when level=0.5 rise=2 > /dev/null
meas tran rise3 when level=0.5 rise=3 > /dev/null
meas tran drop2 when level=0.5 fall=2 > /dev/null
meas tran edge_up10 when level=0.1 rise=2 > /dev/null
meas tran edge_up90 when level=0.9 rise=2 > /dev/null
meas tran edge_down90 when level=0.9 fall=2 > /dev/null
meas tran edge_down10 when level=0.1 fall=2 > /dev/null
meas tran current avg i(vdd) from=140n to=270n > /dev/null
meas tran kick_max max kick from=140n to=400n > /dev/null

* output edges
* pulses counts the rising edges of out over the whole run. Any chatter at a
* crossing shows as more than 3.
let count = length(level)
let high = level gt 0.5
let later = high[1,count-1]
let earlier = high[0,count-2]
let pulses = mean(later gt earlier) * (count - 1)

* figures
if (cross1 lt 0) or (cross2 lt 0) or (cross3 lt 0) or (rise1 lt cross1) or (rise2 lt cross2) or (rise3 lt cross3)
  echo "delay_ns = failed"
  echo "delay_shift_ps = failed"
else
  let delay = max(rise2 - cross2, rise3 - cross3) * 1e9
  let shift = floor(100 * max(abs(rise1 - cross1 - rise2 + cross2), abs(rise3 - cross3 - rise2 + cross2)) * 1e12 + 0.5) / 100
  echo "delay_ns = $&delay"
  echo "delay_shift_ps = $&shift"
end
if (fall2 lt 0) or (drop2 lt fall2)
  echo "reset_ns = failed"
else
  let reset = (drop2 - fall2) * 1e9
  echo "reset_ns = $&reset"
end
if (edge_up10 lt 0) or (edge_up90 lt edge_up10) or (edge_down90 lt 0) or (edge_down10 lt edge_down90)
  echo "edge_ns = failed"
else
  let edge = max(edge_up90 - edge_up10, edge_down10 - edge_down90) * 1e9
  echo "edge_ns = $&edge"
end
if current gt 0
  echo "idd_ua = failed"
else
  let idd = -current * 1e6
  echo "idd_ua = $&idd"
end
if (kick_max lt 0) or (cross2 lt 0)
  echo "kick_mv = failed"
  echo "kick_cross_mv = failed"
else
  let kick_mv = kick_max * 1000
  let kick_cross = -1
  meas tran kick_cross find kick at=$&cross2 > /dev/null
  echo "kick_mv = $&kick_mv"
  if kick_cross lt 0
    echo "kick_cross_mv = failed"
  else
    let kick_cross_mv = kick_cross * 1000
    echo "kick_cross_mv = $&kick_cross_mv"
  end
end
echo "pulses = $&pulses"
.endc

.end
