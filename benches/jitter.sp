MINROC jitter: charging-current noise at the trimmed code
* ============================================================================
* jitter.sp   Charging-current noise spectrum at one trim code
* ============================================================================
* ngspice devices are silent in transient, so period_ppm is an estimate from
* .noise of the charging current, put through sqrt(S_i f_osc / 2) / I by
* minroc.noise. benches/jitter.py runs this deck with .param code set to the
* corner's trimmed code.

.include $ROOT/cells/minroc_iref.spice
.include $ROOT/benches/nodesets.spice

* .noise aborts under KLU, so the sparse solver is named here in case the
* default ever changes. The combined models, which signoff loads, give the
* poly resistors their full 4kTR noise.
.option sparse

* ----------------------------------------------------------------------------
* Supply, reference and enable
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vrefs   vrefs 0     dc 0.6 ac 1
rref    vrefs vref  10k
ven     ens   0     {vdd}
ren     ens   en    1k

* ----------------------------------------------------------------------------
* Trim pins at the set code, and the ramp switch levels
* ----------------------------------------------------------------------------
vt0     ts0   0     {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1     ts1   0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2     ts2   0     {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3     ts3   0     {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4     ts4   0     {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5     ts5   0     {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vt6     ts6   0     {vdd * (floor(code / 64) - 2 * floor(code / 128))}
rt0     ts0   t0    1k
rt1     ts1   t1    1k
rt2     ts2   t2    1k
rt3     ts3   t3    1k
rt4     ts4   t4    1k
rt5     ts5   t5    1k
rt6     ts6   t6    1k
vlow    lows  0     0
vhigh   highs 0     {vdd}

* ----------------------------------------------------------------------------
* Reference branch with its bias
* ----------------------------------------------------------------------------
xbias   en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas bot vdd 0 minroc_bias
xiref   vref sense force bot iout ib_ref ib_cas en rdy vdd 0 minroc_iref
xtrim   force sense bot t0 t1 t2 t3 t4 t5 t6 vdd 0 minroc_trim

* unused bias outputs into their receivers' diodes
xlint   ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc1    ib_c1 ib_c1 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc2    ib_c2 ib_c2 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* running-state guesses
xrunning_bias   xbias.ngate xbias.pgate xbias.cascode xbias.nbias xbias.start xbias.p1d xbias.pcas running_bias
xrunning_branch xiref.vg xiref.cf xiref.g1 xiref.d0 sense force bot running_branch

* ----------------------------------------------------------------------------
* Ramp 1 charging, ramp 2 held in discharge
* ----------------------------------------------------------------------------
* vsense carries the whole charging current. hsense turns it into a voltage
* at 1 V/A because .noise only takes a voltage output, and a sense resistor
* would add its own noise.
vsense  iout  iramp 0
hsense  isense 0    vsense 1
xramp   iramp r1 r2 st1 st2 dis1 dis2 j1 j2 vdd 0 minroc_ramp
rst1    highs st1   1k
rst2    lows  st2   1k
rdis1   lows  dis1  1k
rdis2   highs dis2  1k
* join dummies off, as while a ramp charges
rj1     highs j1    1k
rj2     highs j2    1k

* ramp 1 held at mid swing, so the spectrum is the short-circuit current
vhold   r1    0     0.35

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point, then spectrum for minroc.noise
* ----------------------------------------------------------------------------
op
set op_plot = $curplot
noise v(isense) vrefs dec 20 1k 100meg 1
setplot noise1
let charge_current = 0 * onoise_spectrum + {$op_plot}.i(vsense)
write jitter.raw
.endc
.end
