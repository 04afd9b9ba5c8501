MINROC trim_dc: settled charging current over all 128 codes
* ============================================================================
* trim_dc.sp   Settled charging current over every trim code
* ============================================================================
* Each code is a DC operating point. ngspice falls back to a transient when
* Newton and its stepping fail, and that answer was once 3.7 % off, so the
* post step refuses any run whose log shows the fallback.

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
* Trim pins through 1 kOhm, set by the sweep
* ----------------------------------------------------------------------------
* The first operating point, whose solution seeds every code's guesses, is
* taken at code 127. Seeded from code 0, one code near 117 fell back to a
* transient at slow_cold.
vt0     ts0   0     {vdd}
vt1     ts1   0     {vdd}
vt2     ts2   0     {vdd}
vt3     ts3   0     {vdd}
vt4     ts4   0     {vdd}
vt5     ts5   0     {vdd}
vt6     ts6   0     {vdd}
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

* running-state guesses
xrunning_bias   xbias.ngate xbias.pgate xbias.cascode xbias.nbias xbias.start xbias.p1d xbias.pcas running_bias
xrunning_branch xiref.vg xiref.cf xiref.g1 xiref.d0 sense force bot running_branch

* Guesses for the drains, ready logic and op-amp nodes that the 128
* operating points share. The control section moves them and the shared
* ones to its own first solution, because from the shared guesses alone
* every code at slow_cold needed gmin stepping and some fell back.
xrunning_detail xbias.drain1 xbias.drain2 xbias.drain_ip xbias.rtop xbias.ramp xbias.late_b
+ xbias.ready xbias.ready_b ib_cas xiref.pre xiref.s0 xiref.s1 xiref.d1 xiref.casg xiref.rail
+ xiref.xamp.tail xiref.xamp.n1 xiref.xamp.nd xiref.xamp.nz running_detail

.control
set num_threads=1
option klu
option reltol=1e-6
option itl1=1000
op

* guesses from the first solution
let solved = v(xbias.ngate)
alterparam ns_ngate = $&solved
let solved = v(xbias.pgate)
alterparam ns_pgate = $&solved
let solved = v(xbias.cascode)
alterparam ns_cascode = $&solved
let solved = v(xbias.nbias)
alterparam ns_nbias = $&solved
let solved = v(xbias.start)
alterparam ns_start = $&solved
let solved = v(xiref.vg)
alterparam ns_vg = $&solved
let solved = v(xiref.cf)
alterparam ns_cf = $&solved
let solved = v(xiref.g1)
alterparam ns_g1 = $&solved
let solved = v(xiref.d0)
alterparam ns_d0 = $&solved
let solved = v(sense)
alterparam ns_sense = $&solved
let solved = v(force)
alterparam ns_force = $&solved
let solved = v(bot)
alterparam ns_bot = $&solved
let solved = v(xbias.drain1)
alterparam ns_drain1 = $&solved
let solved = v(xbias.drain2)
alterparam ns_drain2 = $&solved
let solved = v(xbias.drain_ip)
alterparam ns_drain_ip = $&solved
let solved = v(xbias.rtop)
alterparam ns_rtop = $&solved
let solved = v(xbias.p1d)
alterparam ns_p1d = $&solved
let solved = v(xbias.pcas)
alterparam ns_pcas = $&solved
let solved = v(ib_cas)
alterparam ns_ib_cas = $&solved
let solved = v(xbias.ramp)
alterparam ns_ramp = $&solved
let solved = v(xbias.late_b)
alterparam ns_late_b = $&solved
let solved = v(xbias.ready)
alterparam ns_ready = $&solved
let solved = v(xbias.ready_b)
alterparam ns_ready_b = $&solved
let solved = v(xiref.pre)
alterparam ns_pre = $&solved
let solved = v(xiref.s0)
alterparam ns_s0 = $&solved
let solved = v(xiref.s1)
alterparam ns_s1 = $&solved
let solved = v(xiref.d1)
alterparam ns_d1 = $&solved
let solved = v(xiref.casg)
alterparam ns_casg = $&solved
let solved = v(xiref.rail)
alterparam ns_rail = $&solved
let solved = v(xiref.xamp.tail)
alterparam ns_amp_tail = $&solved
let solved = v(xiref.xamp.n1)
alterparam ns_amp_n1 = $&solved
let solved = v(xiref.xamp.nd)
alterparam ns_amp_nd = $&solved
let solved = v(xiref.xamp.nz)
alterparam ns_amp_nz = $&solved
reset
option klu
option reltol=1e-6
option itl1=1000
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
