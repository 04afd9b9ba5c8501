MINROC startup: whole oscillator from EN rising, and its settled period
* ============================================================================
* startup.sp   Start-up, settling and glitches from EN rising
* ============================================================================
* Two runs of one netlist. The settled run starts with EN high and the bias
* and reference loop at their operating point, and gives the final period.
* The start-up run starts from EN rising and lasts until ready plus
* 44 periods, enough for the settling and the 32 periods that judge it.

.param code=64 t_enable=1u
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodesets.spice
.csparam v_en={vdd}
.csparam t_en={t_enable}

* Ready shortcut of the settled run: the ready capacitor starts under its
* trigger (0.65 to 0.68 of vdd over the corners), so ready rises well under
* a microsecond after t = 0. The start-up run has EN low at its operating
* point, where the ready switch empties the capacitor within a nanosecond.
.ic v(xdut.xbias.ramp)={0.6 * vdd} v(xdut.xbias.late_b)={vdd}

* Running-state guesses for the settled run. With EN low the bias cell has
* only its off state, which Newton still finds from them.
xrunning_bias   xdut.xbias.ngate xdut.xbias.pgate xdut.xbias.cascode xdut.xbias.nbias xdut.xbias.start xdut.xbias.p1d xdut.xbias.pcas running_bias
xrunning_branch xdut.xiref.vg xdut.xiref.cf xdut.xiref.g1 xdut.xiref.d0 xdut.sense xdut.force xdut.bot running_branch

.control
set num_threads=1
option klu
let level = v_en / 2
let switch_on = t_en + 1n
set half = $&level
set t_on = $&switch_on
set settled_periods = 15
set start_periods = 44
save v(clk) v(en) v(vdd) v(xdut.rdy)

* ----------------------------------------------------------------------------
* Settled run, EN high throughout
* ----------------------------------------------------------------------------
alter @ven[pwl] = [ 0 $&v_en 1 $&v_en ]
stop when v(xdut.rdy) > $half
tran 0.2n 20u 0 0.5n
let t_ready = time[length(time) - 1]
let t_probe = t_ready + 1u
delete all
stop when time > $&t_probe
resume
* two periods early on size both runs
let p_two = -1
meas tran p_two trig v(clk) val=$half rise=2 targ v(clk) val=$half rise=4 > /dev/null
if p_two <= 0
  echo "settled run: no clock after ready"
  quit 1
end
set period_guess = $&p_two
let t_stop = t_ready + $settled_periods * p_two / 2
delete all
stop when time > $&t_stop
resume
write settled.raw v(clk) v(vdd) v(xdut.rdy)
destroy all

* ----------------------------------------------------------------------------
* Start-up run from EN rising
* ----------------------------------------------------------------------------
alter @ven[pwl] = [ 0 0 $&t_en 0 $t_on $&v_en ]
delete all
stop when v(xdut.rdy) > $half
tran 0.2n 40u 0 0.5n
let t_ready = time[length(time) - 1]
let t_stop = t_ready + $start_periods * $period_guess / 2
delete all
stop when time > $&t_stop
resume
write startup.raw v(clk) v(en) v(vdd) v(xdut.rdy)
.endc
.end
