MINROC supply: mean supply current of the running oscillator
* ============================================================================
* supply.sp   Mean supply current over settled periods
* ============================================================================

.param code=64 t_enable=1u
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodesets.spice
.csparam v_en={vdd}

* Ready shortcut: EN is high at the operating point and the ready capacitor
* starts under its trigger, so the clock runs within a microsecond and the
* last 2 us of the run are settled.
.ic v(xdut.xbias.ramp)={0.6 * vdd} v(xdut.xbias.late_b)={vdd}

* running-state guesses for the operating point with EN high
xrunning_bias   xdut.xbias.ngate xdut.xbias.pgate xdut.xbias.cascode xdut.xbias.nbias xdut.xbias.start running_bias
xrunning_branch xdut.xiref.vg xdut.xiref.cf xdut.xiref.g1 xdut.xiref.d0 xdut.sense xdut.force xdut.bot running_branch

.control
set num_threads=1
option klu
alter @ven[pwl] = [ 0 $&v_en 1 $&v_en ]
save v(clk) v(vdd) i(vdd)
tran 0.2n 3.5u 0 0.5n
write supply.raw v(clk) v(vdd) i(vdd)
.endc
.end
