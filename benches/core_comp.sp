MINROC core_comp: comparator delay on the core as drawn
* ============================================================================
* core_comp.sp   Comparator delay through the drawn core
* ============================================================================
* The core is held in reset, so V_TH follows V_REF through the integrator.
* Both ramps cross it at 10 mV/ns and the worse comparator's delay is printed.

* ----------------------------------------------------------------------------
* Supply, reference and bias sinks
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
vaux     vaux   0      {vdd}
vrefs    vrefs  0      0.6
rref     vrefs  vref   10k
xcf      vref   0      sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

ibias    vaux   sink   15u
xsink_d  sink   sink   0    0    sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsink_i  ib_int sink   0    0    sky130_fd_pr__nfet_01v8 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsink_1  ib_c1  sink   0    0    sky130_fd_pr__nfet_01v8 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsink_2  ib_c2  sink   0    0    sky130_fd_pr__nfet_01v8 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Ramps and switch controls
* ----------------------------------------------------------------------------
* Each ramp steps to 0.1 V as after charge sharing, rises at 10 mV/ns to
* 0.75 V and is discharged. Ramp 2 runs 100 ns after ramp 1.

vramp1   base1  0      pwl(0 0 200n 0 201n 0.1 266n 0.75 280n 0.75 282n 0 400n 0)
vramp2   base2  0      pwl(0 0 300n 0 301n 0.1 366n 0.75 380n 0.75 382n 0 400n 0)
rramp1   base1  r1     1k
rramp2   base2  r2     1k
cramp1   r1     0      1.25p
cramp2   r2     0      1.25p

vlow     lows   0      0
vhigh    highs  0      {vdd}
rs1sum   lows   s1sum  1k
rs2sum   lows   s2sum  1k
rs1ramp  lows   s1ramp 1k
rs2ramp  lows   s2ramp 1k
rs1bot   highs  s1bot  1k
rs2bot   highs  s2bot  1k
rrst     highs  rst    1k

* ----------------------------------------------------------------------------
* Core and its load
* ----------------------------------------------------------------------------
xcore    r1 r2 vref s1sum s2sum s1ramp s2ramp s1bot s2bot rst ib_int ib_c1 ib_c2
+        c1 c2 vdd 0 minroc_core
cc1      c1     0      5f
cc2      c2     0      5f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Every result starts at an impossible value, so a measure that finds nothing
* prints as failed instead of keeping an old number.

.control
set num_threads=1
save v(r1) v(r2) v(xcore.vth) v(c1) v(c2) v(vdd)
tran 20p 400n

let diff1 = v(r1) - v(xcore.vth)
let diff2 = v(r2) - v(xcore.vth)
let level1 = v(c1) / v(vdd)
let level2 = v(c2) / v(vdd)
let cross1 = -1
let cross2 = -1
let out1 = -1
let out2 = -1
meas tran cross1 when diff1=0 rise=1 > /dev/null
meas tran cross2 when diff2=0 rise=1 > /dev/null
meas tran out1 when level1=0.5 rise=1 from=150n > /dev/null
meas tran out2 when level2=0.5 rise=1 from=250n > /dev/null

if (cross1 lt 0) or (cross2 lt 0) or (out1 lt cross1) or (out2 lt cross2)
  echo "delay_ns = failed"
else
  let delay = max(out1 - cross1, out2 - cross2) * 1e9
  echo "delay_ns = $&delay"
end
.endc

.end
