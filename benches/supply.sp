MINROC supply: mean supply current of the running oscillator
* ============================================================================
* supply.sp   Mean supply current over settled periods
* ============================================================================

.param code=64 t_enable=0.2u
.include $ROOT/benches/harness.spice

.control
set num_threads=1
option klu
save v(clk) v(vdd) i(vdd)
tran 0.2n 7.5u
write supply.raw v(clk) v(vdd) i(vdd)
.endc
.end
