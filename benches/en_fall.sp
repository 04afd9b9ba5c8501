MINROC en_fall: CLK pulses when EN falls at an unrelated phase
* ============================================================================
* en_fall.sp   EN falling at two unrelated phases, with a restart between
* ============================================================================
* EN rises at 1 us, falls at 7.98 us (inside a high CLK pulse at tt), rises
* again at 9 us and falls again at 16.0713 us (inside a low pulse at tt). The
* CLK gate must close only while the internal clock is low, so no CLK pulse
* is cut short. Recorded, not judged by a row.

.param code=64 t_enable=1u
.include $ROOT/benches/harness.spice
.csparam v_en={vdd}

.control
set num_threads=1
option klu
alter @ven[pwl] = [ 0 0 1u 0 1.001u $&v_en 7.98u $&v_en 7.981u 0 9u 0 9.001u $&v_en 16.0713u $&v_en 16.0723u 0 ]
save v(clk) v(en) v(vdd)
tran 0.2n 17u
write en_fall.raw v(clk) v(en) v(vdd)
.endc
.end
