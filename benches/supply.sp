MINROC supply: mean supply current of the running oscillator
* ============================================================================
* supply.sp   Mean supply current over settled periods
* ============================================================================

.param code=64 t_enable=1u
.include $ROOT/benches/harness.spice
.csparam v_en={vdd}

* Ready shortcut: EN is high at the operating point and the ready capacitor
* starts under its trigger, so the clock runs within a microsecond and the
* last 2 us of the run are settled.
.ic v(xdut.xbias.ramp)={0.6 * vdd} v(xdut.xbias.late_b)={vdd}

.control
set num_threads=1
option klu
alter @ven[pwl] = [ 0 $&v_en 1 $&v_en ]
save v(clk) v(vdd) i(vdd)
tran 0.2n 3.5u 0 0.5n
write supply.raw v(clk) v(vdd) i(vdd)
.endc
.end
