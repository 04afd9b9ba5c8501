MINROC startup: whole oscillator from EN rising
* ============================================================================
* startup.sp   Start-up, settling and glitches from EN rising
* ============================================================================
* 40 us after EN, so a slow tail up to twice the 20 us limit is still seen
* before the final periods are taken as settled.

.param code=64 t_enable=1u
.include $ROOT/benches/harness.spice

.control
set num_threads=1
option klu
* keep only the written vectors, so a 41 us run stays under 0.5 GB
save v(clk) v(en) v(vdd)
tran 0.2n 41u
write startup.raw v(clk) v(en) v(vdd)
.endc
.end
