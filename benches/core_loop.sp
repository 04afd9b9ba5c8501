MINROC core_loop: integrator loop phase margin estimated through the drawn core's pins
* ============================================================================
* core_loop.sp   Integrator loop phase margin, estimated on the core as drawn
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, reference and bias sinks
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
vaux     vaux   0      {vdd}
vrefs    vrefs  0      dc 0.6 ac 1
rref     vrefs  vref   10k
xcf      vref   0      sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* A fixed 15 uA, not the PTAT bias cell, so the op-amp's current does not
* follow the corner as it does at the top level.
ibias    vaux   sink   15u
xsink_d  sink   sink   0    0    sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsink_i  ib_int sink   0    0    sky130_fd_pr__nfet_01v8 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsink_1  ib_c1  sink   0    0    sky130_fd_pr__nfet_01v8 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsink_2  ib_c2  sink   0    0    sky130_fd_pr__nfet_01v8 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Ramps and switch controls
* ----------------------------------------------------------------------------
* Both ramps rest at 0.3 V, below V_TH, as in a ramp's early part.
vramp    base   0      0.3
rramp1   base   r1     1k
rramp2   base   r2     1k
cramp1   r1     0      1.25p
cramp2   r2     0      1.25p

* The analysis switches the phases, starting with Cs1 on the summing node.
* A sampling capacitor off the summing node tracks its ramp, as it does
* while that ramp runs, so its top plate has a DC level.
vlow     lows   0      0
vhigh    highs  0      {vdd}
vs1sum   s1sumd  0     {vdd}
vs2sum   s2sumd  0     0
vs1ramp  s1rampd 0     0
vs2ramp  s2rampd 0     {vdd}
rs1sum   s1sumd  s1sum  1k
rs2sum   s2sumd  s2sum  1k
rs1ramp  s1rampd s1ramp 1k
rs2ramp  s2rampd s2ramp 1k
rs1bot   highs  s1bot  1k
rs2bot   highs  s2bot  1k
rrst     lows   rst    1k

* ----------------------------------------------------------------------------
* Core and its load
* ----------------------------------------------------------------------------
xcore    r1 r2 vref s1sum s2sum s1ramp s2ramp s1bot s2bot rst ib_int ib_c1 ib_c2
+        c1 c2 vdd 0 minroc_core
cc1      c1     0      5f
cc2      c2     0      5f

* The reset switch is open, so the summing node has no DC path of its own.
* 10 GOhm from V_TH sets its level and leaves the loop alone above about
* 100 Hz. It is placed on the flattened names, which reach the extracted
* core's inner nets as well as the schematic's.
rdc      xcore.vth xcore.sum 10g

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The loop stays closed. Its feedback is capacitive, so the closed-loop gain
* H = V_TH / V_REF tends to a flat 1/beta (H0), and the loop gain is
* estimated as H / (H0 - H). H0 is the real part of H at 10 kHz, and the
* sweep starts a decade higher, because near 10 kHz H0 - H is tiny and its
* phase is noise. V_REF drives both op-amp inputs, so the estimate also
* counts the op-amp's common-mode response and the wiring's coupling from
* V_REF as loop gain, and it reads above a loop gain opened by double
* injection. The integrator's loop gain itself is loop_int's.
* Phases: Cs1 on the summing node, Cs2 on it, and neither.

.control
set num_threads=1
set units=degrees
let vsup = @vdd[dc]
set vsup = "$&vsup"
set pm_deg = 1000

op
let offset = 1000 * (v(xcore.sum) - v(vref))
set sum_offset_mv = $&offset

foreach side 1 2 0
  set label = none
  set sum1 = 0
  set sum2 = 0
  set ramp1 = $vsup
  set ramp2 = $vsup
  if $side = 1
    set label = cs1
    set sum1 = $vsup
    set ramp1 = 0
  end
  if $side = 2
    set label = cs2
    set sum2 = $vsup
    set ramp2 = 0
  end
  alter vs1sum dc = $sum1
  alter vs2sum dc = $sum2
  alter vs1ramp dc = $ramp1
  alter vs2ramp dc = $ramp2

  ac lin 1 10k 10k
  let h0 = real(v(xcore.vth) / v(vref))
  set flat_plot = $curplot
  ac dec 40 100k 10g
  let h = v(xcore.vth) / v(vref)
  let t = h / ({$flat_plot}.h0 - h)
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

  echo "pm_{$label}_deg = $&pm"
  echo "ugf_{$label}_mhz = $&ugf"
  if pm < $pm_deg
    set pm_deg = $&pm
  end
end

echo "pm_deg = $pm_deg"
echo "sum_offset_mv = $sum_offset_mv"
.endc

.end
