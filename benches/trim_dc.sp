MINROC trim_dc: settled charging current over all 128 codes
* ============================================================================
* trim_dc.sp   Settled charging current over every trim code
* ============================================================================
* Each code is a DC operating point. ngspice falls back to a transient when
* Newton and its stepping fail, and that answer was once 3.7 % off, so the
* post step refuses any run whose log shows the fallback.

.include $ROOT/cells/minroc_iref.spice

* ----------------------------------------------------------------------------
* Supply, reference and enable
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vrefs   vrefs 0     0.6
rref    vrefs vref  10k
ven     ens   0     {vdd}
ren     ens   en    1k

* ----------------------------------------------------------------------------
* Trim pins through 1 kOhm, set by the sweep
* ----------------------------------------------------------------------------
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
* Reference branch with its bias
* ----------------------------------------------------------------------------
xbias   en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas bot vdd 0 minroc_bias
xiref   vref sense force bot iout ib_ref ib_cas en rdy vdd 0 minroc_iref
xtrim   force sense bot t0 t1 t2 t3 t4 t5 t6 vdd 0 minroc_trim

* unused bias outputs into their receivers' diodes
xlint   ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc1    ib_c1 ib_c1 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc2    ib_c2 ib_c2 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp held at mid swing, charging current read here
vramp   iout  0     0.4

* Guesses near the bias and loop levels at code 64, on lines through the
* three corners' values against their supplies. They spare most codes
* ngspice's gmin stepping.
.param lift={vdd - 1.62}
.nodeset v(xbias.ngate)={0.555 - 0.358 * lift} v(xbias.pgate)={vdd - 0.938 + 0.442 * lift}
.nodeset v(xbias.cascode)={0.689 - 0.172 * lift} v(xbias.nbias)={0.662 - 0.186 * lift}
.nodeset v(sense)=0.6 v(force)=0.61 v(xiref.vg)={0.44 + 1.61 * lift}
.nodeset v(xiref.cf)={0.44 + 1.61 * lift} v(xiref.g1)={0.44 + 1.61 * lift}

.control
set num_threads=1
option klu
option reltol=1e-6
op
let level = v(vdd)
set supply_level = $&level
destroy all

setplot new
let codes = vector(128)
let current = vector(128)
let supply = vector(128)
let bot = vector(128)
let force = vector(128)
let sense_error = vector(128)
let m0_source = vector(128)
let m0_drain = vector(128)
set sweep_plot = $curplot

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127
  setplot $sweep_plot
  let high = $supply_level
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = high * (floor($code / weight) - 2 * floor($code / (2 * weight)))
    alter vt$bit dc = level
    let weight = 2 * weight
  end
  op
  set op_plot = $curplot
  setplot $sweep_plot
  let codes[$code] = $code
  let current[$code] = {$op_plot}.i(vramp)
  let supply[$code] = {$op_plot}.v(vdd)
  let bot[$code] = {$op_plot}.v(bot)
  let force[$code] = {$op_plot}.v(force)
  let sense_error[$code] = {$op_plot}.v(sense) - {$op_plot}.v(vref)
  let m0_source[$code] = {$op_plot}.v(xiref.s0)
  let m0_drain[$code] = {$op_plot}.v(xiref.d0)
  destroy $op_plot
end
write trim_dc.raw codes current supply bot force sense_error m0_source m0_drain
.endc
.end
