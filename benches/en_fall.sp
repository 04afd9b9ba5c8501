MINROC en_fall: CLK pulses when EN falls at an unrelated phase
* ============================================================================
* en_fall.sp   EN falling twice, with a restart between
* ============================================================================
* EN is high from the start, and falls 0.5 us after ready. It rises again
* 0.3 us later, which restarts the bias from off, and falls a second time
* 0.37 us after the restart's ready. The CLK gate must close only while the
* internal clock is low, so no CLK pulse is cut short, and ready must stay
* high until EN falls. Each wait is a few periods, because the restart's own
* ready delay already takes most of the run.

.param code=64 t_enable=1u
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodesets.spice
.csparam v_en={vdd}

* Ready shortcut for the first start, as in the startup bench's settled run
.ic v(xdut.xbias.ramp)={0.6 * vdd} v(xdut.xbias.late_b)={vdd}

* running-state guesses for the operating point with EN high
xrunning_bias   xdut.xbias.ngate xdut.xbias.pgate xdut.xbias.cascode xdut.xbias.nbias xdut.xbias.start xdut.xbias.p1d xdut.xbias.pcas running_bias
xrunning_branch xdut.xiref.vg xdut.xiref.cf xdut.xiref.g1 xdut.xiref.d0 xdut.sense xdut.force xdut.bot running_branch

.control
set num_threads=1
option klu
let level = v_en / 2
set half = $&level
set high = $&v_en
save v(clk) v(en) v(vdd) v(xdut.rdy)

* ----------------------------------------------------------------------------
* First start, then the first fall and the restart
* ----------------------------------------------------------------------------
alter @ven[pwl] = [ 0 $high 1 $high ]
stop when v(xdut.rdy) > $half
tran 0.2n 30u 0 0.5n
let fall = time[length(time) - 1] + 0.5u
let edge = fall + 1n
let rise = fall + 0.3u
let risen = rise + 1n
let probe = rise + 0.1u
set fall1 = $&fall
set fall1_end = $&edge
set rise = $&rise
set rise_end = $&risen
set probe = $&probe
alter @ven[pwl] = [ 0 $high $fall1 $high $fall1_end 0 $rise 0 $rise_end $high ]
delete all
stop when time > $probe
resume

* ----------------------------------------------------------------------------
* Second fall, timed from the restart's ready
* ----------------------------------------------------------------------------
delete all
stop when v(xdut.rdy) > $half
resume
let fall = time[length(time) - 1] + 0.37u
let edge = fall + 1n
let finish = fall + 0.3u
set fall2 = $&fall
set fall2_end = $&edge
set finish = $&finish
alter @ven[pwl] = [ 0 $high $fall1 $high $fall1_end 0 $rise 0 $rise_end $high $fall2 $high $fall2_end 0 ]
delete all
stop when time > $finish
resume
write en_fall.raw v(clk) v(en) v(vdd) v(xdut.rdy)
.endc
.end
