MINROC mismatch: untrimmed frequency shift of one sample
* ============================================================================
* mismatch.sp   Untrimmed frequency shift of one mismatch sample
* ============================================================================

.include $ROOT/cells/minroc_iref.spice
.include $ROOT/benches/nodesets.spice

* ----------------------------------------------------------------------------
* Supply, reference and enable
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vrefs   vrefs 0     0.6
rref    vrefs vref  10k
ven     ens   0     {vdd}
ren     ens   en    1k

* ----------------------------------------------------------------------------
* Trim pins at code 64
* ----------------------------------------------------------------------------
vlow    lows  0     0
vhigh   highs 0     {vdd}
rt0     lows  t0    1k
rt1     lows  t1    1k
rt2     lows  t2    1k
rt3     lows  t3    1k
rt4     lows  t4    1k
rt5     lows  t5    1k
rt6     highs t6    1k

* ----------------------------------------------------------------------------
* Reference branch with its bias
* ----------------------------------------------------------------------------
* vforce and vsink read the string's current and I_P
xbias   en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas sink vdd 0 minroc_bias
xiref   vref sense force_amp bot iout ib_ref ib_cas en rdy vdd 0 minroc_iref
xtrim   force sense bot t0 t1 t2 t3 t4 t5 t6 vdd 0 minroc_trim
vforce  force_amp force 0
vsink   bot   sink  0

* running-state guesses
xrunning_bias   xbias.ngate xbias.pgate xbias.cascode xbias.nbias xbias.start xbias.p1d xbias.pcas running_bias
xrunning_branch xiref.vg xiref.cf xiref.g1 xiref.d0 sense force bot running_branch

* ramp held at mid swing, charging current read here
vramp   iout  0     0.4

* ----------------------------------------------------------------------------
* Ramps, switches off
* ----------------------------------------------------------------------------
xramp   iout r1 r2 st1 st2 dis1 dis2 j1 j2 vdd 0 minroc_ramp
rst1    lows  st1   1k
rst2    lows  st2   1k
rdis1   lows  dis1  1k
rdis2   lows  dis2  1k
* join dummies off, as while a ramp charges
rj1     highs j1    1k
rj2     highs j2    1k

* The ramps float with every switch off, so 1 GOhm sets their DC level. The
* capacitance is read from the imaginary part of the admittance, which the
* resistor does not touch.
vmid    mid   0     0.35
rmid1   mid   r1    1g
rmid2   mid   r2    1g
iac1    0     r1    dc 0 ac 1
iac2    0     r2    dc 0 ac 0

* ----------------------------------------------------------------------------
* Core held in reset
* ----------------------------------------------------------------------------
* Reset shorts the integrator's output to its summing node, so V_TH sits at
* V_REF plus the op-amp's offset.
xcore   r1 r2 vref s1sum s2sum s1ramp s2ramp s1bot s2bot rst ib_int ib_c1 ib_c2
+       c1 c2 vdd 0 minroc_core
rs1sum  lows  s1sum  1k
rs2sum  lows  s2sum  1k
rs1ramp lows  s1ramp 1k
rs2ramp lows  s2ramp 1k
rs1bot  lows  s1bot  1k
rs2bot  lows  s2bot  1k
rrst    highs rst    1k

* logic input load on the comparator outputs
cc1     c1    0      5f
cc2     c2    0      5f

* ----------------------------------------------------------------------------
* Sample, then nominal
* ----------------------------------------------------------------------------
* A run keeps its mismatch draw across reset, and mc_mm_switch=0 with a reset
* gives exactly the values of a run without mismatch, so one run holds both.
.control
set num_threads=1
foreach pass 1 2
  if $pass = 2
    alterparam mc_mm_switch=0
    reset
  end

  op
  set op_plot = $curplot
  let current = i(vramp)
  let string_current = i(vforce)
  let sink_current = i(vsink)
  let sense_level = v(sense)
  let bot_level = v(bot)
  let offset_int = v(xcore.vth) - v(vref)
  let offset_ref = v(sense) - v(vref)
  let level = v(vref)

  * ramp capacitance from the admittance at 1 MHz
  alter iac1 acmag=1
  alter iac2 acmag=0
  ac lin 1 1meg 1meg
  set ac_plot = $curplot
  setplot $op_plot
  let cap1 = imag(1 / {$ac_plot}.v(r1)) / (2 * pi * 1e6)
  alter iac1 acmag=0
  alter iac2 acmag=1
  ac lin 1 1meg 1meg
  set ac_plot = $curplot
  setplot $op_plot
  let cap2 = imag(1 / {$ac_plot}.v(r2)) / (2 * pi * 1e6)

  if $pass = 1
    set sample_plot = $op_plot
  end
end

* The two ramps are identical without mismatch. An Error line voids the run,
* so a reset that drew new mismatch cannot pass as the nominal.
if abs(cap1 / cap2 - 1) > 1e-7
  echo "Error: the nominal pass still carries mismatch"
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* f follows I / ((C1 + C2) (V_REF + V_os,int)), each part against nominal
let current_ratio = {$sample_plot}.current / current
let cap_ratio = ({$sample_plot}.cap1 + {$sample_plot}.cap2) / (cap1 + cap2)
let level_ratio = ({$sample_plot}.level + {$sample_plot}.offset_int) / (level + offset_int)
let freq_shift = 100 * (current_ratio / (cap_ratio * level_ratio) - 1)
let current_shift = 100 * (current_ratio - 1)
let cap_shift = 100 * (cap_ratio - 1)
let offset_int_mv = 1000 * {$sample_plot}.offset_int
let offset_ref_mv = 1000 * {$sample_plot}.offset_ref
let current_ua = 1e6 * {$sample_plot}.current

* Parts of the shift. The string carries I = (V_sense + I_P R_P) / (R_S + R_P),
* R_S running from the sensed tap to node B. Each factor below swaps one
* part from nominal to sample, in order, so their product is the whole ratio.
let resistance_p = bot_level / (string_current - sink_current)
let drive = sense_level + sink_current * resistance_p
let drive_ref = {$sample_plot}.sense_level + sink_current * resistance_p
let drive_sink = {$sample_plot}.sense_level + {$sample_plot}.sink_current * resistance_p
let ratio_ref = drive_ref / drive
let ratio_sink = drive_sink / drive_ref
let ratio_string = ({$sample_plot}.string_current / string_current) / ratio_ref / ratio_sink
let ratio_mirror = ({$sample_plot}.current / {$sample_plot}.string_current) / (current / string_current)
let part_ref_opamp = 100 * (ratio_ref - 1)
let part_sink = 100 * (ratio_sink - 1)
let part_string = 100 * (ratio_string - 1)
let part_mirror = 100 * (ratio_mirror - 1)
let part_caps = 100 * (1 / cap_ratio - 1)
let part_int_offset = 100 * (1 / level_ratio - 1)
echo "freq_shift_pct = $&freq_shift"
echo "current_shift_pct = $&current_shift"
echo "cap_shift_pct = $&cap_shift"
echo "offset_int_mv = $&offset_int_mv"
echo "offset_ref_mv = $&offset_ref_mv"
echo "current_ua = $&current_ua"
echo "part_ref_opamp_pct = $&part_ref_opamp"
echo "part_mirror_pct = $&part_mirror"
echo "part_string_pct = $&part_string"
echo "part_sink_pct = $&part_sink"
echo "part_caps_pct = $&part_caps"
echo "part_int_offset_pct = $&part_int_offset"
.endc
.end
