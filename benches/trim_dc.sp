MINROC trim_dc: settled charging current over all 128 codes
* ============================================================================
* trim_dc.sp   Settled charging current over every trim code
* ============================================================================
* The trim pins count through all 128 codes, one code every t_code, and the
* current is read at the end of each hold. A transient is used because the
* operating point of this netlist does not always converge at slow_cold, and
* ngspice's fallback answer was once 3.7 % off.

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
* Trim pins through 1 kOhm, counting up
* ----------------------------------------------------------------------------
.param t_start=4u t_code=1u t_edge=2n
vt0     ts0   0     pulse(0 {vdd} {t_start + 1 * t_code} {t_edge} {t_edge} {1 * t_code - t_edge} {2 * t_code})
vt1     ts1   0     pulse(0 {vdd} {t_start + 2 * t_code} {t_edge} {t_edge} {2 * t_code - t_edge} {4 * t_code})
vt2     ts2   0     pulse(0 {vdd} {t_start + 4 * t_code} {t_edge} {t_edge} {4 * t_code - t_edge} {8 * t_code})
vt3     ts3   0     pulse(0 {vdd} {t_start + 8 * t_code} {t_edge} {t_edge} {8 * t_code - t_edge} {16 * t_code})
vt4     ts4   0     pulse(0 {vdd} {t_start + 16 * t_code} {t_edge} {t_edge} {16 * t_code - t_edge} {32 * t_code})
vt5     ts5   0     pulse(0 {vdd} {t_start + 32 * t_code} {t_edge} {t_edge} {32 * t_code - t_edge} {64 * t_code})
vt6     ts6   0     pulse(0 {vdd} {t_start + 64 * t_code} {t_edge} {t_edge} {64 * t_code - t_edge} {128 * t_code})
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
xiref   vref sense force bot iout ib_ref ib_cas en vdd 0 minroc_iref
xtrim   force sense bot t0 t1 t2 t3 t4 t5 t6 vdd 0 minroc_trim

* unused bias outputs into their receivers' diodes
xlint   ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc1    ib_c1 ib_c1 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc2    ib_c2 ib_c2 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp held at mid swing, charging current read here
vramp   iout  0     0.4

.control
set num_threads=1
option klu
save i(vramp) v(vdd) v(bot) v(force) v(sense) v(vref) v(xiref.d0)
tran 10n 133u
write trim_dc.raw i(vramp) v(vdd) v(bot) v(force) v(sense) v(vref) v(xiref.d0)
.endc
.end
