===================
MINROC Design Notes
===================

1 Design failures
=================

Each failure met while the first transistor cut was built is listed with
its cause and its fix. Block-level figures come from the block benches
(benches/opamp.sp, benches/comp.sp, benches/bias.sp) run at tt, slow_cold
and fast_hot.

1.1 Op-amp
----------

1. The first Miller op-amp had its NMOS mirror pole near 30 MHz and only
   52.8 degrees in the integrator loop at slow_cold. The zero resistor was
   raised from about 2.3 kOhm to 8 kOhm, which moves the zero into the left
   half plane (78 degrees or more).
2. With the pair's wells on the tail, the pair left saturation at 0.1 V
   common mode. The wells are tied to vdd, whose body effect lifts the
   sources.
3. The tail had 32 mV of saturation margin at 0.7 V common mode on
   slow_cold. Wider bias units (24/1.5 um) and a 120/1.5 um pair gave 91 mV.
4. The second-stage device did not match the mirror's V_GS, which left
   0.6 to 0.75 mV of systematic offset. It was resized.
5. Gain fell to 54 dB with the output at 0.15 V on fast_hot. The second
   stage was widened to 40/1 um and the mirror to 24/4 um (61.5 dB).

1.2 Comparator
--------------

1. The first cut took 10.1 ns at tt, because the gain device loaded the
   first stage with 8 um2 of gate. The gain device was made an exact copy of
   the mirror load at the same current.
2. Offset sigma was 14.7 mV with a 3 um2 pair. The pair grew to 6 um2 and
   the loads to 3 um2 (7.6 mV).
3. The tail had 37 mV of margin at 0.7 V input on slow_cold. The bias
   devices were widened to 8 um (74 mV).

4. The comp bench judged the input pair's headroom with both inputs at
   0.6 V, but the integrator settles V_TH well under V_REF, and the pair's
   sources follow it down. The trim bench now measures the comparator at
   the settled threshold: a bench copy of minroc_comp, outside the IP, has
   both inputs on a buffered copy of V_TH (xdut.xcore.vth, which keeps its
   name in the extracted core) and takes ib from a copy of the bias cell's
   xoc1 on a buffered nbias, so it runs at the oscillator's own threshold
   and bias current. The V_DS and V_DSAT of its pair and tail are averaged
   over the measured periods of each of the nine trimmed points, and the
   row comp_margin (at least 50 mV) takes the thinnest device at the worst
   point. A wrong net name leaves the copy on a floating node, and ngspice
   then stops with a singular matrix, so the run fails. The search trials
   carry the copy too, because the found code's run at 27 C and 1.80 V is
   one of them. The copy moved the frequency at tt, code 64, by 1.5 ppm
   and added 0.5 and 4 % to the CPU of two pairs of runs.

   V_TH settled at 470 to 527 mV over every point of the three corners, and
   at 85 C the pair left saturation (figures below, before the fix). Cause:
   the pair's V_SD is V_TH + V_SG - V_GS of the NMOS load, and V_SG less the
   overdrive is the pair's threshold, which with its well on the tail is
   almost nothing for the 1/0.35 um pfet_01v8_lvt on ff at 85 C (BSIM4 gives
   0.04 V at 0.51 V input), while the 2/1.5 um loads needed 0.65 V of V_GS.
   Fix: the pair's well is tied to vdd, whose body effect raises the
   threshold by 0.1 to 0.2 V, and the mirror loads and the gain device are
   3/1 um instead of 2/1.5 um. The loads keep their 3 um2, so the offset
   stays as before, and every NMOS of the first two stages is still the same
   device at the same current. Body effect alone left 29 mV at 0.52 V input
   on ff at 85 C and 1.62 V (an operating point with 6 uA into ib), and the
   loads alone 15 mV. The tail loses what the body effect gives the pair, 35
   to 45 mV at -40 C and 1.62 V, which the tail had to spare there. The
   figures below come from `signoff sim signoff/minroc.toml trim --corner C
   -j 3` before (the commit that added the copy) and after the fix.

   .. list-table:: Comparator at the settled threshold, trim bench, mV
      :header-rows: 1

      * - Corner and code
        - comp_margin_mv
        - Worst point
        - vth_mv
        - comp_pair_margin_mv
        - comp_tail_margin_mv
      * - fast_hot 12, before
        - -61.5
        - 85 C, 1.62 V
        - 519.8
        - -61.5
        - 358.2
      * - fast_hot 12, after
        - 101.4
        - 85 C, 1.62 V
        - 516.1
        - 101.4
        - 314.5
      * - tt 64, before
        - 26.0
        - 85 C, 1.62 V
        - 502.9
        - 26.0
        - 323.2
      * - tt 64, after
        - 181.6
        - 85 C, 1.62 V
        - 497.9
        - 181.6
        - 278.8
      * - slow_cold 114, before
        - 111.4
        - 85 C, 1.62 V
        - 482.2
        - 111.4
        - 282.7
      * - slow_cold 114, after
        - 239.6
        - -40 C, 1.62 V
        - 470.2
        - 257.9
        - 239.6

   The same runs found the same codes, with freq_pvt at 0.792, 0.493 and
   0.776 % at fast_hot, tt and slow_cold (0.815, 0.467 and 0.792 % before)
   and err_27c_pct at 0.220, 0.200 and 0.089 % (0.248, 0.178 and 0.108 %).
   Every trimmed point ran about 0.02 % faster. ief_rejection at fast_hot
   gave 0.0228 % (`signoff sim signoff/minroc.toml ief_rejection --corner
   fast_hot`), against 0.023 % in the clean-clone CI run of commit
   64f0a77. On the extracted core, `signoff run signoff/minroc_core.toml`
   gave core_comp_delay 8.11, 9.14 and 7.44 ns at tt, slow_cold and
   fast_hot (7.82, 9.07 and 6.88 ns before) and pm_integrator_drawn 75.7,
   83.2 and 67.8 degrees. The comparator is drawn with its pair's well on
   vdd, and the core grew from 99.5 to 100.4 um in height.

   The comp bench, with its own 5 uA bias, was run at each corner's
   measured V_TH at both supply ends (`signoff sim CONFIG comp --corner C
   --at vdd=1.62,1.98 --at vth=A,B`, before and after the fix, each at its
   own measured V_TH). The crossing corners were not searched. Each takes
   the V_TH that the CI corner with the same transistors measured at its
   temperature: slow_cold's -40 C points for xss_cold, fast_hot's 85 C
   points for xff_hot_low, slow_cold's 27 C points for xss_passive_low and
   fast_hot's 27 C points for xff_passive_high. The comp bench has no
   passives, so xss_cold repeats slow_cold and xff_hot_low repeats
   fast_hot. Its own bias runs lower than the bias cell's at 85 C, so it
   reads about 18 mV more pair margin than the trim bench there.

   .. list-table:: comp bench at the measured V_TH, mV
      :header-rows: 1

      * - Corner, supply
        - V_TH before, after
        - Pair before
        - Pair after
        - Tail before
        - Tail after
      * - tt, 1.62 V
        - 498, 495
        - 132.6
        - 269.0
        - 335.1
        - 287.7
      * - tt, 1.98 V
        - 512, 508
        - 141.0
        - 325.9
        - 667.2
        - 586.8
      * - slow_cold and xss_cold, 1.62 V
        - 472, 470
        - 322.9
        - 426.2
        - 226.7
        - 191.0
      * - slow_cold and xss_cold, 1.98 V
        - 494, 492
        - 338.8
        - 489.6
        - 550.1
        - 480.2
      * - fast_hot and xff_hot_low, 1.62 V
        - 520, 516
        - -43.4
        - 119.4
        - 429.3
        - 379.3
      * - fast_hot and xff_hot_low, 1.98 V
        - 527, 523
        - -41.6
        - 172.3
        - 768.4
        - 685.2
      * - xss_passive_low, 1.62 V
        - 477, 473
        - 206.0
        - 332.9
        - 268.7
        - 226.1
      * - xss_passive_low, 1.98 V
        - 495, 491
        - 217.9
        - 395.7
        - 596.6
        - 517.7
      * - xff_passive_high, 1.62 V
        - 516, 513
        - 56.9
        - 200.4
        - 399.4
        - 350.1
      * - xff_passive_high, 1.98 V
        - 527, 523
        - 62.7
        - 252.8
        - 734.6
        - 654.6

   At its default 0.6 V the comp bench now gives pair and tail margins of
   382.6 and 357.5 mV at tt, 538.8 and 90.0 mV at slow_cold and 238.6 and
   624.0 mV at fast_hot (230.3 and 417.6, 451.0 and 114.3, 28.5 and
   710.9 mV before), with delay_ns 6.16, 6.68 and 5.75 ns (5.89, 6.64 and
   5.15 ns). At 0.7 V input on slow_cold the tail keeps 19.0 mV. The trim
   bench was not run at the crossing corners, and trim_ends, startup,
   supply, mismatch and the model bench were not run after the change.

1.3 Bias
--------

1. A pull-up of 40 um length lies outside the model's bins, and a
   0.42/20 um device hits a fatal parameter in the ss bin. Two 0.42/16 um
   devices in series replace it.
2. pfet_01v8 in the core mirror needed 1.24 V of V_SG at tt. The mirror is
   pfet_01v8_lvt.
3. Widths near 1 um and nf do not scale current exactly in these models
   (nf = 5 gave 3.6 times one finger). Matched devices are repeated unit
   instances.
4. A plain I_P sink moved 4 to 12 % between 0.2 V and 0.8 V. It is
   cascoded, and M1 of the multiplier is cascoded the same way so that its
   drain sits at the sink's voltage.
5. The start-up detector was fooled while the cascode gate rose slowly, and
   slow_cold did not start within 5.5 us. A second kick raises the cascode
   gate, and the detector is cascoded like the core.
6. At ff with high passives, -40 C and 1.98 V the half-unit detector sank
   no more than its two-device pull-up, so the kick returned after the
   bias had started and ready fell with EN high. The detector is now two
   units against a four-device pull-up, at least 8 times stronger at every
   corner and crossing corner (section 1.11, item 3, attempt 3).
7. I_P moved +1.56 %/V between 1.62 and 1.98 V at tt (DC, code 64, ramp
   node held at 0.36 V), and the charging current +0.29 %/V with it. The
   mirror xp1 had its drain on ngate, so its V_SD was vdd less 0.48 V, while
   the diode xp2 sat at its own V_SG, and the channel-length modulation of
   the pair changed the mirror ratio by about 3 %/V. xp1 is now cascoded by
   xp1k, whose gate pcas sits a fixed V_SG under vdd on the narrow diode xpb
   (0.4 uA from a quarter unit on ngate), so xp1 holds 0.50 to 0.78 V of V_SD
   over the corners, about twice its V_DSAT, whatever the supply. The
   cascode's well is on its own source, and the shared nodesets carry p1d
   and pcas. I_P fell 1.0 % at tt, 27 C, and its rise from -40 to 85 C grew
   from 38.35 to 39.26 %, which moves the charging current's slope by
   +4.8 ppm/K. Ready rises up to 0.8 us later (10.07 us at slow_cold, -40 C,
   1.62 V), because pcas must come down before xp1 conducts, and start_ratio
   is at least 9.10 (slow_cold, -40 C, 1.98 V) against 9.28 before
   (`signoff sim signoff/minroc.toml bias --corner C --samples 0`).

1.4 Reference loop and trim string
----------------------------------

1. With the reference op-amp's Miller capacitor at 1.8 pF the loop crossed
   at 8.8 MHz with -28 degrees of margin, because M0 adds about 11 dB and the
   sense node's pole (tap resistance into the op-amp's 0.4 pF input) sits
   near 5 MHz. The instance now takes 80 x 80 um (12.8 pF) with the default
   zero resistor, and M0 and the ramp source shrank from 24/6 to 12/3 um to
   lighten the op-amp's output. The loop holds 69 to 72 degrees at the three
   corners.
2. At slow_cold the force switches (nfet_01v8, 1.62 V gate drive, sources
   near 0.7 V) could not pass the current near code 127, and the loop railed
   with 59 uA in the ramp mirror. Both trees use nfet_01v8_lvt, the force
   switches 8 um wide.
3. At tt the largest step was 0.587 % near code 127, with M0 at 294 mV of
   V_SD. The cascode bias diode was lengthened from 2 to 5 um, which gives
   M0 342 mV at slow_cold and brings the largest step to 0.561 %.
4. The DC operating point of bias, reference branch and string together
   fails Newton, gmin and source stepping at slow_cold, and ngspice then uses
   a transient fallback whose answer was 3.7 % off at one code, giving a
   reversal. The trim_dc bench now holds each code for 1 us in one
   transient and refuses a code whose current still moves.
5. signoff noted that loop_ref's operating point came from ngspice's
   transient fallback. At slow_cold, Newton, gmin stepping and source
   stepping all failed at every code, so the AC analysis linearised about
   the end of a transient. The deck now sets nodesets on the reference branch
   (op-amp output 0.709 V, M0's drain 1.24 V, force 0.605 V, sense 0.6 V and
   node B 0.24 V), read from that fallback's answer at slow_cold, code 0, and
   Newton converges directly at every corner and code (no fallback in the
   logs of `signoff sim` at tt, slow_cold and fast_hot). The answer had
   settled: the sense node moved by under 1 uV, and pm_reference by under
   0.01 degree (tt 70.573 to 70.571 degrees, slow_cold 69.556 both ways,
   fast_hot 68.291 both ways).
6. The ramp source's cascode xmc1 had its gate bias on a diode from vdd and
   its well on vdd, so its drain junction on the ramp node saw a reverse bias
   that followed the supply, and at ff, 85 C and 1.62 V xmc0 held only 71 mV
   of V_SD. The gate bias casg is now I_cas R_G to ground (ib_cas copied by
   xcd and xcc into 207 um of res_high_po, 0.31 V at slow_cold, 0.48 V at
   fast_hot), filtered by a 1 pF MIM capacitor against the ramp node's steps,
   and both cascode wells sit on their sources. The PTAT rise of casg offsets
   the fall of the cascode's V_SG with temperature, so the drains sit between
   0.78 and 1.02 V. At code 127 and 1.62 V M0 keeps 331.8 mV of V_SD at
   slow_cold (327.1 mV before), and in the whole oscillator the cascode keeps
   at least 159 mV above the ramp node's highest point at fast_hot's
   process. The change adds 2.25 uA at tt (bias, reference branch and string
   at 1.80 V, 27 C). trim_dc now seeds its guesses from code 127, because
   seeded from code 0 one code near 117 fell back to a transient at
   slow_cold.

   The supply term was split on the whole oscillator at code 64, 27 C, and
   1.62, 1.80 and 1.98 V, with the trim bench's own simulation of the
   extracted core. The parts before and after the two changes are listed
   below in %/V.

   .. list-table:: Supply term by part, code 64, 27 C
      :header-rows: 1

      * - Process
        - Current, before
        - Current, after
        - Capacitance, before
        - Capacitance, after
        - Switching, before
        - Switching, after
      * - tt
        - +0.289
        - +0.046
        - +0.136
        - -0.009
        - +1.197
        - +1.349
      * - slow_cold
        - +0.324
        - +0.054
        - +0.120
        - -0.010
        - +1.125
        - +1.253
      * - fast_hot
        - +0.245
        - +0.038
        - +0.157
        - -0.010
        - +1.299
        - +1.461

   In the DC testbench the charging current moves at most 0.07 %/V at code
   64 (tt, and ss and ff at -40 and 85 C), at most 0.10 %/V at code 0, and
   at most 0.06 %/V at the trimmed codes of slow_cold (114) and fast_hot
   (12). At code 127 it moves -0.18 to -0.60 %/V, because M0 and M1 then
   sit near the edge of saturation at 1.62 V and the two cascodes' drains
   (force and the ramp node) leave d0 and d1 apart. The switching part
   grew by 0.13 to 0.16 %/V at every process, for a cause not yet found,
   and C_eff at code 64 grew by 1.6 fF at tt, probably because the ramp
   node's junction now sees a smaller reverse bias. trim_reach_high at slow_cold went from
   10.681 to 10.660 MHz (`signoff sim signoff/minroc.toml trim_ends
   --corner slow_cold`).

1.5 Whole oscillator
--------------------

1. The first whole-circuit transients with ngspice's default tolerances
   gave periods 0.5 % longer than with tight ones and a cycle-to-cycle spread
   of 0.4 to 0.7 %. The charge tolerance (1e-14 C by default) is a
   noticeable part of the 0.6 pC that a ramp holds. Every transient bench now
   runs with reltol = 3e-4 and chgtol = 1e-16 (spread under 0.02 %).
2. With 1.00 pF ramp capacitors the oscillator ran at 9.47 MHz at code 64,
   because each ramp node carries about 60 fF of comparator input, switch
   junctions and wire. The MIM capacitors were reduced to 0.944 pF so that
   the trim range is centred, which slow_cold needs to reach 10.6 MHz at
   code 127.
3. With EN low the reference op-amp has no bias, its output stage floated
   low, and M0 conducted fully into the string; a small PMOS pull-up on the
   gate lost against the op-amp's output device. M0 and the ramp source now
   sit on a rail that a 20 um PMOS switch opens with the bias, and the
   pull-up is gone.
4. The first start-up run at tt gave CLK pulses of 16 ns (glitch_free
   needs 20 ns): rdy rose 1.56 us after EN, while the reference op-amp was
   still slewing its 12.8 pF Miller capacitor from 0 V (0.78 V/us), so the
   first ramps ran at about three times the final current. The bias cell's
   ready capacitor grew from 0.25 to 0.75 pF, which puts rdy about 4.7 us
   after EN at tt.
5. The first clean-clone CI run lost the startup bench at slow_cold and
   fast_hot to the kernel's out-of-memory killer. ngspice keeps every node
   of every time point unless told otherwise, and a 41 us run of the whole
   oscillator grew to 7 GB, three of them at once. Every transient bench now
   saves only the vectors it writes (about 0.4 GB for the 41 us run).
6. With 0.56 % steps the largest step over 30 mismatch samples at tt reached
   0.592 % (trim_dc run with signoff sim, 30 samples), close to the 0.6 %
   limit. The string ratio was reduced to 0.54 % a step, which still spans
   -29 % to +40 %; the clean-clone CI run then gave 0.583 % worst.
7. The second clean-clone CI run ended SIGNOFF FAIL in the spec check after
   80 minutes; its printed tail does not name the failed rows. The startup
   bench alone at fast_hot (`signoff sim`, one core otherwise idle) took
   51 minutes, and in the first CI run the startup bench at tt took
   58 minutes beside the trim searches, against a 60-minute time-out. The
   time-out was the likely cause. A run of the whole oscillator costs about
   1.6 ms a Newton iteration (some 600 BSIM4 devices, half of them in the
   trim string) and about 560 time points a period, most of them in the two
   10 ns windows of the phase sequence (ngspice rusage of the tt startup deck
   cut to 8 us, run outside signoff). Looser tolerances were tried on the
   same deck cut to 12 us at tt (reltol 3e-4 held): chgtol 1e-15 saved about 20 % but
   spread the last 16 periods by 0.15 %, and with abstol 1e-10 and vntol
   1e-5 added by 0.22 %, both over the 0.1 % limit-cycle row; a 2 ns time
   step limit broke the run. The tolerances stay, and the startup, trim and
   trim_ends benches have time-outs of 120, 120 and 60 minutes. CI stays
   near 90 minutes on 8 cores, three times the 30 minutes it should take.
8. The third clean-clone CI run (of the commit with the longer time-outs)
   ended ``SIGNOFF FAIL`` in the spec check after 6783 s, 114 minutes in all
   against the 120 that CI allows. Every bench gave its figures. The one
   failure not on the pending list was the pending row of freq_pvt itself:
   that row was met on the schematic (0.57 % against 2.5 %), and a pending
   row under which nothing fails is an error. The row was removed; the
   extracted core that the row will also be held to stays pending under
   core_layout. What failed the second run is not known, since its printed
   part names no row; the time-out of item 7 was a guess.
9. Every whole-oscillator run at tt showed the period rising by 0.09 % some
   2 to 3 us after ready and decaying over the next 3 us (trim-bench deck at
   code 64, 9 us, bias nodes saved, run with ngspice outside signoff). All
   bias nodes moved with it (ib_cas by 1.2 mV). Cause: the ready-delay
   current source (pfet_01v8_lvt, 1.25 um by 20 um) left saturation as its
   ramp reached vdd, and its gate-drain capacitance, some 100 fF in triode,
   coupled about 27 nA into pgate, the beta multiplier's gate line, for the
   2.5 us that the ramp took to rise. Fix: the source is now 0.42 um by
   7.75 um, one eighth of the gate, with the same W/L (rdy 4.74 us after EN
   at tt from the bias bench, 4.7 us before). The same 9 us run then peaked
   at 0.017 %, and the settled frequency moved by 0.003 %.
10. CI time. The whole-oscillator run costs about 0.85 ms of matrix load a
    Newton iteration, 4 iterations a time point and some 1100 accepted time
    points a period (ngspice rusage of the trim-bench deck at tt, 4.5 us,
    eight runs sharing the cores), or about 54 s of one core per
    microsecond of oscillation. A 0.5 ns step limit saved 8 % and moved the
    frequency by 0.010 %, 1 ns saved 5 %, and device bypass saved 10 % but
    spread the last 16 periods by 0.4 %: none was taken. What was changed:
    a trim-bench run now lasts until ready plus 24 periods at the frequency
    that the nearest finished run at the same temperature and supply
    foretells (with 10 % margin), and 4.5 us where none does, which item 9
    made possible; a run that still comes out short is run again for
    4.5 us. The trim bench runs 3 simulations at once, not 4, since signoff
    already runs one bench a core. A first try with every trim run cut to
    2.5 us failed at slow_cold, where code 64 runs at 7.7 MHz and 2.5 us
    held only 16 periods after ready. A 50 ns step limit in trim_dc moved
    its figures at tt by at most 0.001 % and cut its time by a third, but in
    the clean-clone CI run of that change code 3 was still moving at the end
    of its 1 us hold at fast_hot (0.0055 %) and in 16 of the 30 mismatch
    samples, so those runs gave no figures and the spec check failed. The
    limit was taken out again; trim_dc runs with the 10 ns output step as
    its step limit, as before.
11. The trim bench took about 57 minutes of the CI run and kept the startup
    bench from starting until 22 minutes in. A trim-bench run now averages
    the last 8 periods and checks them for drift against the 4 before
    (2.5e-4, the same drift per period as before), so a run needs 16
    periods after ready instead of 24, and 3.8 us where no run foretells
    the frequency. The trim bench at slow_cold (`signoff sim`, beside
    other work) then found code 114 again, with dev_max_pct 0.494 % and
    temp_dev_max_pct 0.380 % against 0.495 % and 0.38 % with the longer
    runs, in 20 minutes. In the clean-clone CI run of commit 999b1a2 the
    trim bench took 44 minutes and found the same codes at every corner,
    but the whole run still took 96 minutes, since the startup bench began
    25 minutes in and took 61 minutes at fast_hot. The startup bench is now
    the run's critical path.
12. `make sim` failed on a fresh clone with "6 periods, 16 needed": EN
    rose at 0.5 us and ready about 4.7 us later, so the 6 us run held only
    6 periods after ready. The main job now runs 8 us (28 periods after
    ready) with the benches' 0.5 ns step limit (section 1.8) and finds the
    kit under $PDK_ROOT. It gave 10.0257 MHz at code 65 over the last
    16 periods in 3.0 minutes of one core (`make sim`).
13. loop_int's replica op-amp and comparators were wired to the same bias
    outputs as the core that the bench also holds, so every op-amp and
    comparator in that bench ran on half its current. It came to light when
    core_loop was checked against loop_int (section 1.6). The core in
    loop_int now takes a bias cell of its own. pm_integrator rose from
    65.6 to 76.1 degrees at tt, with the crossing at 20.7 MHz instead of
    11.1 MHz (`signoff sim` of loop_int before and after), and was
    78.7 degrees at slow_cold and 71.7 degrees at fast_hot after the change,
    where the CI run of commit 999b1a2 had given 62.1 degrees at fast_hot.

14. Operating points. Every bench that takes a DC operating point with EN
    high relies on Newton finding the running state of a circuit that also
    has a zero-current state, and ngspice, when Newton and its gmin and
    source stepping fail, quietly takes a transient instead. The running
    state's guesses now live in one file, benches/nodesets.spice, as
    parameters with the range that each covers over the corners, placed
    on each bench's own node names by two small subcircuits, and every such
    bench refuses a log that shows the transient fallback, a failed source
    stepping or a nodeset on a node that does not exist (minroc.oplog, run
    as a post step of the decks and inside the command benches). trim_dc
    takes 128 operating points, and from the shared guesses alone every one
    of them needed gmin stepping at slow_cold with the new start-up
    detector and 9 fell back to a transient. It now moves the shared
    guesses, and its own for the bias drains, ready logic and reference
    op-amp, to its first solution (alterparam, then reset) and raises
    itl1 to 1000. Over tt, slow_cold, fast_hot and 30 mismatch samples at
    tt, 6 of some 4,300 operating points needed gmin stepping and none
    fell back, and the bench's CPU fell from about 15 to 9.8 core-minutes
    (`signoff sim signoff/minroc.toml trim_dc`). loop_ref, loop_int, jitter,
    opamp, comp and bias at slow_cold and fast_hot, and loop_ref, loop_int
    and trim_dc at the four crossing corners, passed the check
    (`signoff sim`). In the first clean-clone CI run of the change (commit
    ebf1ef1) the check refused one operating point: ief_rejection's case
    with the comparators' bias halved at slow_cold fell back to a
    transient from the shared guesses, and converged (by gmin stepping)
    from guesses at that corner's bias. Every whole-oscillator run now
    takes its bias guesses (ngate, pgate, cascode, nbias, start) from the
    settled end of the bias-only run that the trim bench already makes
    for its ready trigger at the same temperature and supply.

1.6 Core layout
---------------

1. The first drawn core gave a comparator delay of 16.7 ns at slow_cold
   after extraction, against 6.5 ns on the schematic. Dummies placed beside
   the comparator pair sat on the first stage's output, and long routes
   loaded it further. The comparator-pair dummies were removed and the
   routes shortened, which gave 9.45 ns at slow_cold, 7.99 ns at tt and
   6.81 ns at fast_hot (`signoff run signoff/minroc_core.toml`, the same in
   the clean-clone CI run of commit 999b1a2). The
   op-amp pair keeps its dummies.
2. The extracted core puts 35 fF of wiring on ramp node r1 and 52 fF on r2,
   where the top level had estimated 12 fF each, so about 3 % more ramp
   charge and a 1.6 % duty-cycle skew between the ramps. At slow_cold the
   fastest code gave 10.75 MHz on the schematic, only 1.4 % over the
   10.6 MHz that trim_reach_high needs. With the extracted core in its
   place, trim_ends at slow_cold gave 10.31 MHz (`signoff sim` of a scratch
   copy with the core's layout key), 4.1 % lower, so trim_reach_high would
   be missed. The extracted core stays out of the whole-oscillator benches
   until the ramp capacitors are re-centred and r2's route is shortened.
   Until then those benches simulate the core's schematic, and the item
   stays on the pending list.

3. The integrator loop is judged on the core as drawn by core_loop, in
   signoff/minroc_core.toml, because loop_int's replica is a schematic.
   The bench drives the core's vref pin with AC and reads V_TH, and since
   the feedback network is capacitive it estimates the loop gain as
   T = H / (H0 - H), with H = V_TH / V_REF and H0 its value at 10 kHz. A
   10 GOhm resistor from V_TH to the summing node gives the open reset
   switch's node a DC level (without it the summing node sat 567 mV under
   V_REF and the op-amp was saturated). The bench takes the worst of three
   states: Cs1 on the summing node, Cs2 on it, and neither. On the
   extracted core it gave the values below (`signoff sim
   signoff/minroc_core.toml core_loop` at each corner, about 3.4 s of CPU
   each).

   .. list-table:: Integrator loop on the extracted core
      :header-rows: 1

      * - Corner
        - Cs1 on
        - Cs2 on
        - Neither
        - pm_deg
      * - tt
        - 74.86 deg at 17.38 MHz
        - 74.86 deg at 17.38 MHz
        - 75.06 deg at 22.57 MHz
        - 74.86
      * - slow_cold
        - 82.53 deg at 16.31 MHz
        - 82.53 deg at 16.30 MHz
        - 83.36 deg at 22.64 MHz
        - 82.53
      * - fast_hot
        - 67.61 deg at 18.16 MHz
        - 67.60 deg at 18.15 MHz
        - 66.58 deg at 22.77 MHz
        - 66.58

   On the schematic at tt the same bench gave 79.17 degrees at 18.95 MHz
   (Cs on) and 80.82 degrees at 24.83 MHz (neither), so the drawn core's
   wiring costs 4.3 degrees: V_TH carries about 41 fF to vss, 28 fF to vdd
   and 14 fF to ib_int, and the summing node 38 fF to V_TH and 29 fF to vss.
   The method was checked against loop_int on the schematic at tt. Before
   loop_int's bias was mended (section 1.5, item 13) it gave 65.6 degrees at
   11.1 MHz, and with core_loop's bias set to the same 2.55 uA an op-amp,
   core_loop gave 70.9 degrees at 11.1 MHz (Cs on) and 69.9 degrees at
   14.2 MHz (neither), against loop_int's 68.4 and 65.6 degrees at 11.1 and
   14.0 MHz. After the mend, loop_int gave 77.6 degrees at 20.7 MHz (Cs on)
   and 76.1 degrees at 26.5 MHz (neither), against core_loop's 79.2 and
   80.8 degrees at 18.9 and 24.8 MHz. The crossings agree within 9 % and the
   margins within 1.6 to 4.7 degrees, core_loop reading higher. Two
   differences remain and were not separated: core_loop's bias comes from a
   fixed 15 uA mirror (4.68 uA a pin at tt) where loop_int has the PTAT
   bias cell's 5 uA, and a closed-loop reading counts the coupling from
   V_REF through the input pair to the summing node as loop gain, which a
   break at the op-amp output does not.

1.7 Behavioural model
---------------------

1. The first model, with only the charging current, the capacitances and the
   op-amp offset from block runs, ran 1.7 % fast against the transistors at
   tt (code 64), over the 1 % that model_match allows. Three causes were
   found in block runs. The top level's 12 fF wire load on each ramp node
   was missing, so the bench now reads the wire loads from the top cell.
   The sampling switches' injection leaves the integrator resting with the
   held peak about 6.7 mV above the summing node, which is about 1 % of
   frequency. Switch charge also enters each ramp as it starts. The last two
   are now measured by two cycled runs of ramp 2, its sampling capacitor and
   the core, switched by the real logic with the loop opened at the latch
   inputs. The model then came within 0.33 % at tt, 0.49 % at slow_cold and
   0.37 % at fast_hot (model bench with `signoff sim`, one corner a run;
   0.333, 0.491 and 0.371 % in the clean-clone CI run of commit 999b1a2).
   It still runs slow at every corner, because the cycled runs need 0.3 to
   0.5 % more charge than the running oscillator.

2. After the ramp's join dummies (section 1.12) the model bench stopped at
   tt and fast_hot: the resting ramp time lay outside the two cycled runs
   (share 2.05 and 2.78 against at most 2), because each ramp now starts
   lower and rests 4 to 6 % past the first guess. The cycled runs moved
   from 1.00 and 1.02 to 1.02 and 1.06 times the guess. At slow_cold the
   block run of the charging current, with the bias and reference branch
   alone, needed the transient fallback, which the bench refuses, for the
   inner nodes of the new cascode bias. The guesses for those nodes, which
   trim_dc held for itself, moved to the shared nodesets (subcircuit
   running_detail), and both benches take them. `signoff sim
   signoff/minroc.toml model --corner tt,slow_cold,fast_hot` then met
   model_match with 0.411, 0.447 and 0.457 %.

1.8 Sign-off time
-----------------

1. A clean-clone CI run of commit 5687664 on 8 cores took 94 minutes and
   about 457 core-minutes, so a 2-core machine would have needed some
   230 minutes against CI's 120. The startup bench alone took about 145
   core-minutes (41 us of the whole oscillator at each corner, run that long
   only because its final period came from its own tail), and the trim
   bench ran 27 transients a corner, some of them speculative search runs
   whose figures were never used.
2. Where the time points go. The trim bench's deck at tt, code 65, run for
   2.5 us from ready (ngspice rusage, one run outside signoff), took
   26,680 accepted and 7,396 rejected time points and 109,533 Newton
   iterations at 1.09 ms of matrix load each. Its 36 half periods are
   split below by the time since the latch flipped.

   .. list-table:: Accepted time points a half period (about 50 ns)
      :header-rows: 1

      * - Window after the latch flip
        - Points
        - Median step
      * - 0 to 2 ns (comparator, latch, CLK buffer, unit 1)
        - 87
        - 13 ps
      * - 2 to 5 ns (units 2 and 3: Cs joins the ramp, steering)
        - 111
        - 14 ps
      * - 5 to 10 ns (units 5 to 7: Cs plates open, discharge, dump)
        - 136
        - 22 ps
      * - 10 to 15 ns (integrator settling)
        - 42
        - 194 ps
      * - 15 ns to the next flip (ramp)
        - 199
        - 200 ps

   The ramp ran at the 0.2 ns print step, which ngspice takes as its step
   limit when none is given. The switching windows hold a burst of 20 to
   50 points at each edge of the phase sequence (latch and comparator,
   units 1, 2, 3, 5, 6 and 7), each with the charge sharing or switch
   transient that the edge starts, and no edge dominates. Every rejection
   came from the truncation-error test, since raising the Newton limit
   (itl4 of 40 and 100) changed no count.
3. The same deck was run with one change each. A step limit is the only
   change that kept the settled spread under 0.02 % and the frequency
   within 0.02 %.

   .. list-table:: Tolerance and integration tries, trim deck at tt, 2.5 us
      :header-rows: 1

      * - Change
        - Iterations
        - Frequency
        - Spread of 16 periods
      * - none (0.2 ns step limit)
        - 109,533
        - 10.02704 MHz
        - 0.0087 %
      * - step limit 0.5 ns
        - 98,328
        - -0.013 %
        - 0.0096 %
      * - step limit 1 ns
        - 95,336
        - -0.020 %
        - 0.0102 %
      * - step limit 2 ns
        - 93,780
        - -0.009 %
        - 0.0194 %
      * - gear, 1 ns
        - 141,013
        - -0.019 %
        - 0.0090 %
      * - chgtol 1e-15, 1 ns
        - 74,147
        - -0.013 %
        - 0.085 %
      * - reltol 1e-3, 1 ns
        - 44,130
        - -0.52 %
        - 1.59 %
      * - trtol 14, 1 ns
        - 64,127
        - +0.082 %
        - 0.72 %
      * - xmu 0.45 or 0.4, 0.5 ns
        - 100,986 and 100,973
        - -0.019 % and -0.027 %
        - 0.0126 % and 0.0094 %
      * - itl4 40 or 100
        - unchanged
        - unchanged
        - unchanged

   Every whole-oscillator transient (startup, supply, en_fall, trim,
   trim_ends, the model bench's transient and `make sim`) now has a 0.5 ns
   step limit, which cuts the ramp to about 80 steps and lets the quiet time
   before ready run at 0.5 ns instead of 0.2 ns. freq_trimmed_27c moved from
   0.271 % (CI run of commit 999b1a2) to 0.258 % at tt (trim bench with
   `signoff sim`, search and supply points as before), 0.013 % in all. Fewer
   or slower edges in the phase logic were not tried: the cost is spread
   over some 40 edges, and the edge order of section 3.2 of the datasheet
   needs every one of them.
4. The startup bench now runs twice in one deck. A settled run starts with
   EN high, the bias and reference loop at their operating point and the
   ready capacitor just under its trigger, and gives the final period as
   the mean of its last 8 periods (15 periods after ready, refused if the
   last 4 drift from the 4 before by more than 2.5e-4). The start-up run
   then starts from EN rising and stops, by ngspice's stop and resume, at
   ready plus 44 periods. Settling is judged against the settled run's
   period, and 32 periods within 0.1 % must follow the settling point, so a
   slow tail fails (tests/test_meas.py: a 1 % tail with a 20 us time
   constant fails a run that ends at 11 us, and settles at 46 us in a 52 us
   run). The figures before and after are listed below (before: the
   clean-clone CI run of commit 999b1a2; after: `signoff sim` of the
   startup bench at each corner).

   .. list-table:: Startup bench before and after
      :header-rows: 1

      * - Figure
        - tt
        - slow_cold
        - fast_hot
      * - settle_us
        - 5.11, 5.107
        - 8.62, 8.622
        - 3.31, 3.311
      * - period_pp_pct
        - 0.0068, 0.0150
        - 0.0037, 0.0091
        - 0.0107, 0.0234
      * - min_pulse_ns
        - 50.0, 49.99
        - 64.8, 64.79
        - 38.1, 38.10
      * - CPU of the bench
        - about 45 min, 6.5 min
        - about 38 min, 7.4 min
        - about 62 min, 6.1 min

   The last 32 periods now start about 12 periods after ready, where the
   bias still moves the period by up to 0.005 %, so period_pp_pct reads two
   to three times higher than in the 41 us run, all under the 0.1 % limit.
5. The trim search runs one trial a step, each sized from the trial before,
   so every run's figure is used (15 or 16 transients a corner instead of
   27). A run lasts until ready plus 10 periods at the foretold frequency
   (with 5 % margin) and takes the mean of its last 4 periods, refused if
   the last 2 drift from the 2 before by more than 1.25e-4, the same drift
   a period as before. The period is within 0.01 % of its final value
   6 periods after ready at slow_cold (settled run of the startup bench:
   +6.5, +1.6, +0.36, +0.08, +0.016 and +0.006 % over the first six
   periods). trim_ends runs code 127 first and sizes code 0 from it, and
   the supply bench takes the ready shortcut (3.5 us instead of 7.5 us).
   The changed benches' figures are listed below (before: the clean-clone
   CI run of commit 999b1a2, which the README recorded as the worst over the
   corners only, so "(none)" marks a corner that run did not record; after:
   `signoff sim` of each bench at each corner).

   .. list-table:: Trim, end-code, model and supply benches before and after
      :header-rows: 1

      * - Figure
        - tt
        - slow_cold
        - fast_hot
      * - trim code
        - 65, 65
        - 114, 114
        - 15, 15
      * - trim.err_27c_pct
        - 0.271, 0.2606
        - (none), 0.1335
        - (none), 0.1195
      * - trim.dev_max_pct
        - (none), 0.4224
        - 0.494, 0.5047
        - (none), 0.4816
      * - trim.temp_dev_max_pct
        - (none), 0.2867
        - 0.380, 0.3904
        - (none), 0.3465
      * - trim CPU
        - (none), 17.6 min
        - (none), 18.5 min
        - (none), 17.6 min
      * - trim_ends.f_min_mhz
        - (none), 7.0545
        - (none), 5.4431
        - 9.20, 9.1968
      * - trim_ends.f_max_mhz
        - (none), 14.032
        - 10.75, 10.745
        - (none), 18.436
      * - trim_ends CPU
        - (none), 2.8 min
        - (none), 2.5 min
        - (none), 3.0 min
      * - model.freq_error_pct
        - 0.333, 0.3247
        - 0.491, 0.4811
        - 0.371, 0.3643
      * - model CPU
        - (none), 3.0 min
        - (none), 3.3 min
        - (none), 2.7 min
      * - supply.idd_ua
        - 181, 181.3
        -
        -
      * - supply CPU
        - (none), 3.2 min
        -
        -
6. The en_fall bench had EN fall at fixed times (7.98 and 16.07 us), which
   at slow_cold came before the first CLK edge of either start (8.2 us
   after EN), so that corner showed nothing. It now starts by the ready
   shortcut and times each fall from a ready edge by ngspice's stop and
   resume (0.5 us after the first ready, 0.37 us after the restart's), so
   CLK runs at both falls at every corner. It takes 93 to 99 s of CPU a
   corner instead of 372 s at tt (`signoff sim` of en_fall at each corner;
   design review row R9 has its figures).
7. The clean-clone CI run of commit eba4ad4 (`bash .ci/run` with an empty
   HOME, 8 cores, under GNU time) ended `SIGNOFF PASS` on both
   configurations in 26.7 minutes and 146.8 core-minutes, where the run of
   commit 5687664 had taken 94 minutes and about 457 core-minutes. The trim
   bench is now the largest share (59.5 core-minutes) and the run's
   critical path (14.7 minutes), ahead of trim_dc (24.6) and the startup
   bench (20.0); the README lists every bench. Note that `signoff run`
   simulates only the benches that a row names, so the block benches
   (opamp, comp, bias) and en_fall are run with `signoff sim` and recorded,
   not run in CI.
8. The clean-clone CI run of commit 5f0141d (the supply changes of
   section 1.12) ended `SIGNOFF PASS` on both configurations but took
   44.2 minutes and 279.1 core-minutes, against 40 and 200. Three causes
   were found. Every whole-oscillator run costs more: trim_ends at tt, run
   alone on the same machine, took 208 s of CPU against 183 s for the
   design before the change (ea15ce0), for the dummies, their inverters
   and the cascode bias. The machine was slower: ea15ce0's own CI run had
   taken about 150 s a corner for the same bench. And the runs at -40 C and
   1.62 V left the clock unsettled after their forecast length (the first
   period after ready is 8 % long and the error falls about 4.3 times a
   period, so the drift check on periods 5 to 8 read 0.013 % against
   0.0125 %), and each ran again for the longest run, 3.8 us, at
   slow_cold in the trim bench, trim_ends, the model bench and the model
   fault. Two changes take work back, neither of them a
   figure's definition, and a third was tried:

   * The trim bench brackets the search's code instead of running its
     seven trials. Codes rise with frequency, so the seven-step search
     ends on the code c with f(c) <= 10.028 MHz < f(c + 1). Code 64 runs,
     the string's step forecasts c, and c and c + 1 run together until two
     adjacent codes bracket the keep limit; if the runs do not rise with
     code, the seven-step search runs on them itself. At slow_cold the
     runs were 64, 113, 114 and 115 (four, against seven), code 114 as
     before, with every figure equal to the CI run's (`signoff sim
     signoff/minroc.toml trim --corner slow_cold`, 19.9 core-minutes
     beside other work).
   * An unsettled run runs again for six periods more, at the slower of
     the forecast frequency and the one that the run showed (1.2 to
     1.9 us at slow_cold, -40 C, 1.62 V, 9.99741 MHz against 9.99748 MHz
     from 3.8 us), and only then for 3.8 us.
   * KLU was tried in the mismatch, loop_ref and bias benches, as the
     whole-oscillator benches use it: the mismatch bench's operating point
     took 1.2 s instead of 3.0 s alone, and mismatch_sigma, pm_reference
     and the bias rows held at tt. In the clean-clone CI run of commit
     dcad528 loop_ref at slow_cold and five bias samples at fast_hot,
     -40 C and 1.98 V took their operating points from the transient
     fallback, which the benches refuse, and the mismatch bench still
     took 10.6 core-minutes (why its samples did not gain was not
     looked into). It was taken out.

   That run took 36.7 minutes and 209.5 core-minutes, with the trim bench
   at 62.4 core-minutes (99.8 before) and trim_ends at 12.7 (22.7); the
   benches that did not change took 14 to 17 % less than in the run
   before, so the machine ran faster too. The clean-clone CI run of commit
   f685426, with KLU taken out again and each rerun sized from the slower
   of the forecast and the frequency that the short run showed, ended
   `SIGNOFF PASS` on both configurations in 33.9 minutes and
   191.4 core-minutes, with the trim bench at 55.0 core-minutes; the
   README lists every bench. The margin under 200 core-minutes is smaller
   than the machine's own spread between runs: the clean-clone CI run of
   commit 9a6d6b5, whose only bench change is loop_int's gmin (section
   1.12, item 10), made the same runs and reruns but took 44.1 minutes
   and 259.6 core-minutes, over both targets, and stands in
   signoff/pending as `ci:time`. Taking back more work needs a run
   shorter than the trim bench's nine periods after ready, or fewer
   whole-oscillator runs repeated between the startup, model, supply and
   ief_rejection benches, which each run code 64 at their corner; neither
   is done yet.

1.9 Charging-current mismatch and noise
---------------------------------------

1. mismatch_sigma was 1.43 % against 1.5 % on the 30 samples that CI draws,
   and a sigma from 30 samples is itself uncertain by about 13 %, so the row
   held by the choice of seeds rather than by margin. The mismatch bench now
   splits each sample's untrimmed shift into factors whose product is the
   whole shift: the reference op-amp's offset (the sensed tap against
   V_REF), the PTAT sink (I_P), the string with R_P (the rest of the string
   current), the mirror (ramp current over string current), the ramp
   capacitors and the integrator's offset. Their sigmas over the 30 samples
   at tt (`signoff sim signoff/minroc.toml mismatch --samples 30`) are
   listed below, with 300 samples of the final design for comparison
   (the same command with `--samples 300`). The draws move when devices are
   added to the netlist, so the same seeds give other samples after the
   change, which is why the string's share moves although the string did
   not change.

   .. list-table:: Sigma of each part of the untrimmed shift at tt
      :header-rows: 1

      * - Part
        - Before
        - Degeneration only
        - Final design
        - Final design, 300 samples
      * - whole shift (mismatch_sigma)
        - 1.43 %
        - 0.894 %
        - 0.846 %
        - 0.796 %
      * - mirror (M0, ramp source, cascodes)
        - 1.29 %
        - 0.586 %
        - 0.587 %
        - 0.551 %
      * - string with R_P
        - 0.501 %
        - 0.373 %
        - 0.533 %
        - 0.428 %
      * - PTAT sink
        - 0.333 %
        - 0.333 %
        - 0.333 %
        - 0.286 %
      * - reference op-amp offset
        - 0.170 %
        - 0.170 %
        - 0.170 %
        - 0.156 %
      * - integrator offset
        - 0.169 %
        - 0.188 %
        - 0.200 %
        - 0.182 %
      * - ramp capacitors
        - 0.022 %
        - 0.023 %
        - 0.022 %
        - 0.025 %

2. The jitter bench now keeps ngspice's noise of every device (.noise with
   one point per summary) and `minroc.noise` prints the mean density below
   f_osc / 2 of each device group, whose powers add to the total. Before the
   change the charging current carried 2.3 to 2.7 pA/sqrt(Hz) against the
   1.1 pA/sqrt(Hz) that 200 ppm needs at 12 uA. M0 and the ramp source made
   about 1.0 pA/sqrt(Hz) each, close to the shot noise of 12 uA, and the
   op-amp, the bias cell (the op-amp's tail and output-stage sinks) and the
   PTAT sink rose near the reference loop's crossing at 2 to 5 MHz, above
   the loop's reach but inside the band that the period integrates.

   .. list-table:: Charging-current noise by group, pA/sqrt(Hz) below 5 MHz, before the change (tt, slow_cold, fast_hot)
      :header-rows: 1

      * - Group
        - tt
        - slow_cold
        - fast_hot
      * - M0 and the ramp source with cascodes
        - 1.409
        - 1.260
        - 1.558
      * - bias cell
        - 1.339
        - 1.307
        - 1.463
      * - reference op-amp
        - 1.049
        - 1.121
        - 1.031
      * - PTAT sink
        - 0.825
        - 0.648
        - 1.005
      * - string and R_P
        - 0.566
        - 0.500
        - 0.656
      * - V_REF source impedance (bench)
        - 0.264
        - 0.220
        - 0.313
      * - total
        - 2.439
        - 2.296
        - 2.677
      * - period_ppm
        - 453.5
        - 496.8
        - 428.0

3. Three attempts were made at the jitter row, each run with `signoff sim`
   of the jitter bench at every corner. Attempt 1 put 16.7 kOhm of
   res_high_po (about 0.2 V at code 64) in the sources of M0 and the ramp
   source, which divides their V_T mismatch and noise by 1 + gm R (about
   2.2); it also carried the mismatch fix. Attempt 2 added a 300 kHz RC
   filter (50 kOhm, 10 pF of MOS gate) between the op-amp output and the
   ramp source's gate, so that the op-amp's, M0's and the bias's noise
   above 300 kHz stays out of the ramps. Attempt 3 moved the pole to 30 kHz
   (530 kOhm), with the filter bypassed until rdy so that start-up does not
   wait for its 5 us time constant.

   .. list-table:: Jitter attempts, period_ppm (tt, slow_cold, fast_hot)
      :header-rows: 1

      * - Attempt
        - tt
        - slow_cold
        - fast_hot
      * - before
        - 453.5
        - 496.8
        - 428.0
      * - 1, source degeneration
        - 330.2
        - 315.6
        - 338.8
      * - 2, and a 300 kHz gate filter
        - 201.9
        - 200.1
        - 202.6
      * - 3, 30 kHz gate filter bypassed until rdy (final)
        - 164.8
        - 164.2
        - 160.2

   The final design's groups are listed below. What is left is mostly the
   ramp source with its degeneration resistor, whose noise the filter
   cannot reach, and the filter's own kT/C.

   .. list-table:: Charging-current noise by group, pA/sqrt(Hz) below 5 MHz, final design
      :header-rows: 1

      * - Group
        - tt
        - slow_cold
        - fast_hot
      * - M0 and the ramp source with cascodes and degeneration
        - 0.734
        - 0.640
        - 0.824
      * - gate filter (R_F, C_F, switches)
        - 0.347
        - 0.276
        - 0.383
      * - bias cell
        - 0.315
        - 0.268
        - 0.376
      * - PTAT sink
        - 0.121
        - 0.095
        - 0.150
      * - reference op-amp
        - 0.086
        - 0.078
        - 0.095
      * - string and R_P
        - 0.054
        - 0.045
        - 0.065
      * - V_REF source impedance (bench)
        - 0.020
        - 0.015
        - 0.026
      * - total
        - 0.885
        - 0.758
        - 1.002

4. The filter's capacitor loaded the reference loop. With C_F tied to the
   op-amp output through a 5 kOhm bypass before rdy, the loop held only
   65 to 67 degrees in that state, and trim_dc, which then held every code
   in that state for 1 us, refused code 112 (still moving by 0.018 % at
   tt), because the loop now crossed at 1.4 to 2.5 MHz instead of several
   MHz and recovered slowly from the force tree's group change. A larger
   bypass resistor kept the margin but left the ramp source's gate a 0.5 us
   time constant behind. The final filter keeps C_F off the ramp source
   until rdy: the ramp source takes the op-amp output directly, C_F is
   precharged from it through 10 kOhm, and at rdy the ramp source's gate
   moves to C_F. loop_ref now judges both rdy states (70.1 degrees worst,
   fast_hot before rdy), and trim_dc reads every code from its own DC
   operating point in the state after rdy (next item).

5. trim_dc is now a sweep of 128 DC operating points, each with a
   relative tolerance of 1e-6 (the benches' 3e-4 left the steps with
   0.01 % of noise between codes), and its post step refuses a run whose log
   shows ngspice's transient fallback. Nodesets near the bias and loop
   levels, on lines through the three corners' values against their
   supplies, spare most codes the gmin stepping. The sweep took 40, 56 and
   22 s of CPU at tt, slow_cold and fast_hot (`signoff sim`, no samples),
   against about 48 s for the former transient. At tt the largest and
   smallest steps were 0.5529 % and 0.5289 % with the benches' tolerance
   and 0.5414 % and 0.5325 % with 1e-6.

6. With single NMOS switches in the precharge path, the design review found
   that at fast_hot cf had not followed vg when rdy rose 3.0 us after EN:
   vg sits at 1.02 to 1.16 V there, the switches had 0.82 V of gate drive
   against a 0.85 V threshold, and the charging current stepped by 3 to
   12 % at rdy and needed 21.6 to 27.6 us to come within 0.1 % (startup
   bench at fast_hot: no settled figure). Every switch of the filter is now
   a transmission gate and the precharge resistor is 10 kOhm. The same
   start-up deck of bias, reference branch and string at fast_hot, code 0,
   then gave a current 0.078 % above its final value 0.2 us after rdy,
   0.027 % after 5 us, with cf within 0.26 mV of vg throughout, and the
   startup bench at fast_hot settled in 3.31 us with 0.011 % of period
   spread (`signoff sim`).

7. With the degeneration, the cascode bias diode's source resistor has to
   give M0 back the voltage it takes. It carries ib_cas, a PTAT current that
   is lowest at slow_cold, so at 160 um it left M0 33 mV above V_DSAT at
   code 127 on slow_cold. It is now 190 um, which gives M0 327 mV of V_SD at
   code 127 on slow_cold (trim_dc) with the cascode bias at 0.199 V.

8. One trim_ends run at slow_cold, code 0, started from ngspice's transient
   fallback while the filter still had single NMOS switches: Newton, gmin
   and source stepping failed under the ready shortcut's .ic, the fallback
   ignored the .ic, and the run started with rdy already high. The trim
   bench refused it ("ready never rose"). With the transmission gates the
   same run converged (trim_ends at slow_cold: 5.44 and 10.73 MHz).

9. The first clean-clone CI run of the change (commit 7e9e1ec) ended
   `SIGNOFF FAIL`: the model bench's block run of the charging current at
   slow_cold took its operating point from ngspice's transient fallback,
   which left the filter node 7 mV off the op-amp output, so the current
   was still moving by 0.09 % at 4 us and the bench refused it. With no
   model_match figure at slow_cold, the planted transfer-phase fault could
   not be judged either. The model bench's reference branch now carries
   nodesets near the bias and loop levels, and its block run refuses the
   fallback outright.
   At slow_cold Newton then converged with no stepping, and the model bench
   gave 0.499 % at slow_cold and 0.334 % at tt (`signoff sim`).

10. CI time. The first clean-clone CI run of the change took 206.7
    core-minutes and 37.2 minutes of wall time (two model-bench runs made
    outside it shared the machine for its last ten minutes), and the second (commit
    08ce87d, with the fixes of item 9) ended `SIGNOFF PASS` but took 228.1
    core-minutes and 40.9 minutes, against 146.8 and 26.7 for commit eba4ad4
    and targets of 200 and 40. The trim bench alone took 101.5
    core-minutes, against 59.5 before, with the same runs. The deck itself
    did not get slower: a trim-bench deck of 1.3 us at tt, code 65, took
    90 to 110 s of analysis time before and after the change (ngspice
    rusage, two runs each, in the same hour), with about the same Newton
    iterations (50,232 after and 51,761 before) and time points.
    The machine was slower than in the earlier measurements of section 1.8,
    and slower again under full load, where the trim bench's supply and
    temperature runs took 300 to 345 s of wall time each against 100 to
    146 s for its search runs. The trim bench now runs three simulations at
    once instead of four, and a run lasts until ready plus 9 periods instead
    of 10 (the last 4 measured, the last 2 checked against the 2 before;
    the period is within 0.01 % of its final value 6 periods after ready at
    slow_cold). The clean-clone CI run of commit 08aa097 then took 168.6
    core-minutes and 29.3 minutes, with the trim bench at 73.9 core-minutes
    and trim_dc's sweep at 18.0, and every trim-bench figure within 0.002 %
    of the run before (freq_trimmed_27c 0.2021 % against 0.2019 %, freq_pvt
    0.5668 % against 0.5661 %).

11. The jitter bench ran its .noise deck at code 64 at every corner, but the
    part runs at code 64 only at tt. The trim search finds code 114 at
    slow_cold and code 12 at fast_hot, so the fast_hot estimate was made at
    13.98 uA, 33 % more charging current than the trimmed part carries
    (10.54 uA), and read low. The jitter bench is now a command bench
    (benches/jitter.py) that finds the corner's trimmed code first. At 27 C
    and 1.80 V, where the trim bench searches, one DC sweep of the reference
    branch (the trim_dc deck with a temperature sensor added) gives the
    charging current of every code, and one whole-oscillator transient gives
    the frequency at code 64. The period is the ramp charge over the
    current, so the trimmed code is taken as the one whose current is
    nearest I(64) x 10 MHz / f(64). This stands in for the seven-step search
    and can differ from it by a code, because the search keeps a bit up to
    10.028 MHz. The .noise deck then runs at that code at the corner's own
    temperature and supply, and period_ppm is still an estimate from .noise.
    The codes found are those of the trim bench in the clean-clone CI run of
    commit 7013f9c. The figures before and after the change are listed
    below (`signoff sim` of the jitter bench at each corner).

    .. list-table:: Jitter estimate at code 64 and at the trimmed code
       :header-rows: 1

       * - Figure
         - tt
         - slow_cold
         - fast_hot
       * - code, before
         - 64
         - 64
         - 64
       * - code, after (jitter_code)
         - 64
         - 114
         - 12
       * - frequency at code 64, 27 C, 1.80 V (freq_code64_mhz)
         - 10.020 MHz
         - 7.662 MHz
         - 13.239 MHz
       * - charging current, before
         - 12.02 uA
         - 10.32 uA
         - 13.98 uA
       * - charging current, after
         - 12.02 uA
         - 13.46 uA
         - 10.54 uA
       * - period_ppm, before
         - 164.7
         - 164.2
         - 160.2
       * - period_ppm, after
         - 164.7
         - 141.7
         - 196.0

    At fast_hot the stretch row now holds by 4.0 ppm. The bench takes 119,
    97 and 143 s of CPU at tt, slow_cold and fast_hot (`/usr/bin/time` of
    `signoff sim`), against about 3 s for the former deck, which adds some
    6 core-minutes to a CI run. Most of it is the transient at code 64
    (108 s at fast_hot, against 14 s for the sweep and 2 s for the noise
    run), which lasts 1.6 us because it is sized from the trim bench's
    first guess of 7.0 MHz.

1.10 Drawn core in the whole oscillator
---------------------------------------

1. The core was redrawn around the loop it sits in. Side 1 (Cs1, its
   switches, comparator 1 and the r1 pin) is one cell and side 2 is the
   same cell mirrored, with Cint, the reset switch and the integrator
   op-amp between them. Each ramp route is one straight column from the
   sampling switch to the comparator input, beside its pin, and every
   core-level route is written out net by net in layout/minroc_core.py.
   The extraction gives the figures below (core_wiring bench and Magic's
   extraction, `signoff run signoff/minroc_core.toml`).

   .. list-table:: Extracted wiring of the core
      :header-rows: 1

      * - Net
        - First draw
        - Redrawn
      * - r1
        - 35 fF
        - 4.50 fF
      * - r2
        - 52 fF
        - 4.50 fF
      * - sum
        - 108.6 fF
        - 85.4 fF
      * - vth
        - 168.2 fF
        - 127.3 fF
      * - comparator stage1
        - 6.0 fF
        - 4.6 fF
      * - size
        - 95.2 um by 161.6 um
        - 126.0 um by 99.5 um

   The rows ramp_wiring (at most 20 fF) and ramp_wiring_skew (at most
   5 fF) of signoff/minroc_core.toml now hold the ramps to this. What is
   left on sum and vth lies mostly inside the op-amp block and on the
   capacitor plates (sum to vth 27.6 fF, vth to the Miller node 24.3 fF).

2. The comparator's input pair (10/0.6 um of pfet_01v8_lvt, 6 um2 on each
   ramp) was part of the timing capacitor, and its gate charge moved with
   its PTAT bias and its state. Halving both comparators' bias moved the
   settled frequency by +0.38 %, where a 10 mV offset on comparator 1's
   threshold input moved it by +0.006 % and 150 fF on both comparator
   outputs (0.44 ns more delay) by +0.033 %. The pair is now 1/0.35 um
   (0.35 um2), whose offset the loop cancels like any other. The
   ief_rejection bench halves and doubles the comparators' bias at the
   bias outputs with bench copies of the comparator's bias diode and of the
   bias cell's output device, and prints the pure-delay and pure-offset
   cases beside them (0.42 uA into comparator 1's mirror node, about 10 mV
   at tt on the new pair and 4.4 mV on the old one). The figures below are
   from `signoff sim signoff/minroc.toml ief_rejection` at each corner on
   the core's schematic, at code 64, with the old pair (a scratch copy) and
   the new one.

   .. list-table:: Frequency shift of the comparator cases, per cent
      :header-rows: 1

      * - Case
        - Old pair tt
        - Old pair slow_cold
        - Old pair fast_hot
        - New pair tt
        - New pair slow_cold
        - New pair fast_hot
      * - bias halved
        - +0.379
        - +0.342
        - +0.430
        - +0.0226
        - +0.0225
        - +0.0198
      * - bias doubled
        - -0.343
        - -0.300
        - -0.416
        - -0.0137
        - -0.0148
        - -0.0158
      * - 150 fF on both outputs
        - +0.0333
        - +0.0399
        - +0.0366
        - +0.0033
        - +0.0021
        - -0.0014
      * - offset on comparator 1
        - -0.0060
        - -0.0043
        - -0.0016
        - +0.0055
        - +0.0014
        - 0.0000

   Each shift is resolved to 0.002 to 0.005 % (the bench's resolution_pct,
   twice the standard error from the spread of the period ratios). With
   the extracted core the same bench gave 0.018 % at tt. The delay case
   still moves V_TH by 6 to 7 mV, which is the loop absorbing the delay.

3. The comparator on the schematic gave 7.07 ns at slow_cold with the new
   pair (core_comp with `--schematic`). The first redraw kept the old
   comparator block and gave 9.73 ns after extraction, because each fF on
   stage1 or stage2 costs about 0.2 ns there. The comparator is now drawn
   with its PMOS row on the port edge, its NMOS row below, and stage1 and
   stage2 crossing one short channel, which gives 7.82, 9.07 and 6.88 ns at
   tt, slow_cold and fast_hot against 10 ns (core_comp_delay), with
   pm_integrator_drawn at 75.7, 83.2 and 67.9 degrees (core_loop).

4. With the extracted core and the small pair, code 64 ran at 10.448 MHz
   at tt (the trim bench's deck at code 64, 2 us, run with ngspice outside
   signoff). 1/f followed the MIM side linearly (10.448, 9.902 and
   9.832 MHz at 21.575, 22.17 and 22.25 um), and the ramp capacitors are
   now 22.04 um square (0.985 pF), which gives 10.018 MHz at code 64 at tt
   (make sim). trim_ends then gave 10.679 MHz at code 127 at slow_cold and
   9.338 MHz at code 0 at fast_hot (`signoff sim`), so trim_reach_high and
   trim_reach_low hold with 0.7 % of margin each. The aims of 10.9 and
   9.1 MHz were not reached. One code gives 1.748 times the frequency at
   fast_hot that it gives at slow_cold (the resistor and MIM corners
   together), and the string spans 1.967 to 1.999 from code 0 to code 127,
   which leaves 1.4 % to share between the two rows. The aims need another
   4.7 %, a step ratio of about 0.577 % instead of 0.54 %, which would take
   the largest step over CI's 30 mismatch samples (0.573 %) over the 0.6 %
   of trim_step_mismatch. Before the change the same two figures were
   10.725 and 9.194 MHz, 2.0 % further apart, so the old pair's gate charge
   had moved between the corners in the direction that narrowed their
   spread.

5. The model bench found Cint by its instance name, which the extraction
   renumbers, and failed at tt. It now finds the one MIM from sum to vth.
   The top cell no longer carries estimated loads on the nets that enter
   the core (r1, r2, vref, c1, c2), since the extraction holds their
   wiring, and the model bench adds the top cell's estimates only where
   they exist. With the extracted core, model_match gave 0.432, 0.443 and
   0.496 % at tt, slow_cold and fast_hot (`signoff sim`), and the model's
   built-in defaults were taken from the tt run.

6. The startup bench's settled run at slow_cold gave no figure with the
   extracted core: it measures two periods to size both runs within 0.5 us
   of ready, and the fourth rising edge of CLK came at ready plus 0.50 us
   (the first 95 ns after ready, then 131 ns periods). The window is now
   1 us, which costs nothing because the run goes on past it.

7. The frequency at code 64 with the extracted core against the schematic
   core, from the trim bench's single-code mode (`benches/trim.py --code
   64` through a configuration with CI's corners, `signoff sim` with and
   without `--schematic`), is listed below.

   .. list-table:: Code 64, extracted core against schematic
      :header-rows: 1

      * - Corner
        - Extracted core
        - Schematic
        - Difference
      * - tt
        - 10.01784 MHz
        - 10.02259 MHz
        - -0.047 %
      * - slow_cold
        - 7.63939 MHz
        - 7.64955 MHz
        - -0.133 %
      * - fast_hot
        - 13.22762 MHz
        - 13.22624 MHz
        - +0.010 %

8. The first clean-clone CI run with the extracted core (commit 21b9d3a)
   met every row but failed the faults check: the planted transfer-phase
   fault crossed a net inside cells/minroc_core.spice, and with the core's
   layout key the patched schematic no longer matched the layout, so the
   model bench had no core to simulate and gave no figure instead of a
   missed one. The fault now crosses the same phase net at the top level
   (the core's s1sum pin on s2sum in cells/minroc.spice), which the model's
   block runs do not share, and model_match reads 5.72 % at tt under it
   (`signoff sim` of a patched copy).

9. That run took 184.7 core-minutes as sampled, with the faults and
   signoff/minroc_core.toml not yet run and other simulations sharing the
   machine, so a whole run would have come close to the 200 core-minutes of
   CI. The ief_rejection bench took 22.8 of them. Its pure-delay and
   pure-offset cases, which moved the frequency by 0.0033 % at most at any
   corner (item 2), now run at tt alone; slow_cold and fast_hot run the
   nominal, halved and doubled cases. The clean-clone CI run of commit
   64f0a77 then ended `SIGNOFF PASS` on both configurations in 29.3 minutes
   and 163.5 core-minutes, with ief_rejection at 13.3 core-minutes.

10. The comparators' bias is PTAT, so the old pair's gate charge also
    shaped the trimmed frequency's temperature curve. The table below gives
    the trim bench's points at 1.80 V, at the code that each corner's
    search found, before the change (clean-clone CI run of commit 73a1e02,
    old pair, core schematic) and after it (clean-clone CI run of commit
    64f0a77, new pair, extracted core).

    .. list-table:: Trimmed frequency against temperature at 1.80 V, MHz
       :header-rows: 1

       * - Corner and code, before and after
         - -40 C before
         - -40 C after
         - 27 C before
         - 27 C after
         - 85 C before
         - 85 C after
       * - tt, 65 and 64
         - 10.0204
         - 10.0096
         - 10.0202
         - 10.0178
         - 9.9775
         - 9.9829
       * - slow_cold, 114 and 114
         - 10.0146
         - 9.9930
         - 10.0045
         - 9.9892
         - 9.9542
         - 9.9466
       * - fast_hot, 15 and 12
         - 10.0065
         - 9.9683
         - 10.0074
         - 9.9754
         - 9.9636
         - 9.9394

    From 27 to 85 C the frequency now falls by 0.35, 0.43 and 0.36 % at
    tt, slow_cold and fast_hot, against 0.43, 0.50 and 0.44 % before, and
    from 27 to -40 C it moves by -0.08, +0.04 and -0.07 % against 0.00,
    +0.10 and -0.01 %. freq_temp_stretch rose from 0.458 to 0.606 % (at
    fast_hot), because fast_hot's search now lands 0.25 % under 10 MHz at
    27 C (code 12) where it landed 0.07 % over (code 15). The CLK duty
    cycle from the startup bench is 50.13, 49.69 and 50.29 % at tt,
    slow_cold and fast_hot (same run).

1.11 Crossing corners
---------------------

`make crossings` runs each block's shortest bench once, outside CI, at four
corners that pull CI's corners apart: xss_cold (ss, 1.62 V, -40 C, typical
passives), xff_hot_low (ff, 1.62 V, 85 C, low passives), xss_passive_low
(ss, 1.80 V, 27 C, low passives) and xff_passive_high (ff, 1.80 V, 27 C,
high passives). The rows are the specification's, judged by `signoff sim`
from crossings/minroc.toml and crossings/minroc_core.toml.

1. The first run, on the core's schematic with the new comparator pair
   and before the ramp capacitors were re-centred, found trim_reach_low
   missed: 9.568 MHz at code 0 at xff_hot_low, and 9.603 MHz at CI's own
   fast_hot (trim_ends run outside the target). The re-centring of section
   1.10, item 4, mends it (9.287 and 9.338 MHz on the extracted core).

2. The bias testbench watched only 6.4 us after EN, so ip_rdy_ua printed
   `none` at xss_cold and at slow_cold, where ready rises 6.6 and 8.2 us
   after EN, and idd_ua (11.7 uA at xss_cold) fell inside the ready
   transition. EN now stays high for 14 us, idd is taken after ready has
   settled, and the ready times come from crossings that void the run when
   ready never rises or falls.

3. The second run (`make crossings CODE=64` on the extracted core, 50.8
   minutes of wall time and 81.2 core-minutes on 8 cores) met every row but
   one: the trim search at xff_passive_high gave no freq_pvt, because at
   -40 C and 1.98 V ready never rose. In minroc_bias the start-up
   detector, half a unit of the beta multiplier, sank no more than the
   pull-up stack there (ff at -40 C makes the pull-up strongest while the
   PTAT current is lowest), the start node crept to 0.94 V, and the kick
   stayed on and held the ready ramp at ground. The bias testbench showed
   ready rising 6.3 us after EN and falling 4.9 us before EN fell. The row
   ready_held (EN falling to ready falling, at least 0 ns, at -40 and 85 C
   and 1.62 and 1.98 V) now stands in both configurations. It reads -4906 ns
   at xff_passive_high, -40 C and 1.98 V, and holds at tt, slow_cold and
   fast_hot (0.43 to 1.01 ns). Two mends were tried.

   Attempt 1 made the detector and its cascode one full unit, as xm1 and
   xm1k. Ready then stayed high until EN fell at every combination of -40,
   27 and 85 C and 1.62, 1.80 and 1.98 V, at the four crossing corners and
   at tt, slow_cold and fast_hot (`signoff sim ... bias --at
   temp=-40,27,85 --at vdd=1.62,1.8,1.98`), and the trim search at
   xff_passive_high found code 107 with freq_pvt 0.481 %. But in the
   clean-clone CI run of commit 80600a8 two of trim_dc's operating points
   at slow_cold and the model bench's current run at slow_cold came from
   ngspice's transient fallback, so those rows had no figure, and loop_int
   and jitter were noted for it too. Nodesets at the start node (7 mV, as
   the operating point gives) did not restore trim_dc.

   Attempt 2 kept the half-unit detector and made the pull-up a stack of
   three. ready_held then held at xff_passive_high and trim_dc converged at
   slow_cold, but loop_ref and loop_int at slow_cold took the transient
   fallback (`signoff sim`).

   The start-up circuit went back as it was, and the case stood in
   signoff/pending with its figure.

   Attempt 3 took both mends at once and sized them for a ratio, not for
   the one failing case. The detector is two copies of the unit and its
   cascode (xm1, xm1k), and the pull-up a stack of four 0.42/16 um devices.
   The bias bench now prints start_ratio, the current that the detector
   can sink (two unit currents) over the pull-up's current in the running
   state, and start_mv, the start node's voltage. Over tt, slow_cold,
   fast_hot and the four crossing corners at every combination of -40, 27
   and 85 C and 1.62, 1.80 and 1.98 V (63 runs of `signoff sim ... bias
   --at temp=-40,27,85 --at vdd=1.62,1.8,1.98`), start_ratio lies between
   8.01 (xff_passive_high, -40 C, 1.98 V, pull-up 0.296 uA against a unit
   current of 1.185 uA) and 43.4, the start node between 0.8 and 3.3 mV,
   and ready_held between 0.54 and 1.27 ns. Before the change the same
   case gave a ratio of 1.0 (pull-up 0.595 uA against half a unit of
   1.185 uA). Over 30 mismatch samples at -40 C and 1.98 V at each CI
   corner start_ratio is at least 9.03 and ready_held at least 0.54 ns
   (`signoff sim signoff/minroc.toml bias`). Ready rises up to 0.5 us later
   than before (9.29 us at slow_cold, -40 C, 1.98 V), because the kick ends
   at a lower bias current and the multiplier finishes its start alone.

   The stronger detector again made trim_dc's operating points at
   slow_cold hard for Newton: with the bench's old nodesets 59 of 129
   needed gmin stepping and 4 fell back to a transient. The cause lies
   in the operating points rather than in the cell, since with the same
   cell every one of them converges from nodesets of the bias, ready and
   reference nodes with itl1 raised to 1000 (one needed gmin stepping).
   Section 1.5, item 14, describes the shared nodesets that every bench
   now takes.

The figures of the second run are listed below beside those of the nearest
CI corner (`signoff sim signoff/minroc.toml BENCH`), before the detector
change.

.. list-table:: Crossing corners, second run
   :header-rows: 1

   * - Figure
     - xss_cold
     - xff_hot_low
     - xss_passive_low
     - xff_passive_high
   * - freq_pvt (trim), at most 2.5 %
     - 0.582 % (code 67)
     - not run (fast_hot: 0.818 %)
     - 0.587 % (code 18)
     - no value (item 3)
   * - trim_reach_low, at most 9.4 MHz
     - 6.977
     - 9.287
     - 9.107
     - 5.589
   * - trim_reach_high, at least 10.6 MHz
     - 13.726
     - 18.593
     - 17.898
     - 11.168
   * - trim_dc span down and up, reversals
     - 28.93, 39.81 %, 0
     - 29.40, 41.35 %, 0
     - 28.91, 39.70 %, 0
     - 29.38, 41.10 %, 0
   * - pm_reference (loop_ref), at least 55 deg
     - 68.56
     - 68.44
     - 65.04
     - 80.69
   * - pm_integrator (loop_int), at least 55 deg
     - 74.53
     - 70.20
     - 69.40
     - 82.54
   * - pm_integrator_drawn (core_loop), at least 55 deg
     - 77.29
     - 66.67
     - 68.04
     - 82.39
   * - comparator delay (comp), at most 10 ns
     - 6.636
     - 5.128
     - 6.485
     - 5.316
   * - comparator pair headroom (comp), no row
     - 451 mV
     - 33.7 mV
     - 325 mV
     - 136 mV
   * - op-amp phase margin (opamp), no row
     - 76.86 deg
     - 65.58 deg
     - 67.24 deg
     - 82.82 deg
   * - code 64, untrimmed (trim --code 64), no row
     - 9.817 MHz
     - 13.155 MHz
     - 12.813 MHz
     - 7.915 MHz

The thinnest margins are trim_reach_low at xss_passive_low (9.107 MHz) and
the comparator's input-pair headroom at xff_hot_low (33.7 mV, 28.5 mV at
fast_hot), which has no row. The lowest phase margins are loop_ref and
loop_int at xss_passive_low, ss transistors against low passives, the only
place where they fall under every CI corner's. The headroom was taken at
0.6 V input, and at the threshold that the loop really settles at the pair
left saturation on ff at 85 C. Section 1.2, item 4, gives the row
comp_margin and the fix.

4. The third run (`make crossings CODE=64` of commit c212ced, with the
   bias start-up of item 3, attempt 3, and the comparator of section 1.2,
   item 4) met every row at every crossing corner: 40 runs, none failed,
   41.2 minutes of wall time and 109 core-minutes of CPU on 8 cores, two
   other simulations sharing the machine. The trim search now runs at all
   four crossing corners, two at a time. xff_hot_low's process and passives
   are fast_hot's, so its search repeats fast_hot's and gives the same
   figures. This run predates the shared nodesets and the operating-point
   check of section 1.5, so its benches did not yet refuse gmin or source
   stepping that failed. trim_dc's cut deck still refused the transient
   fallback, and none of its runs took it.

.. list-table:: Crossing corners, third run
   :header-rows: 1

   * - Figure
     - xss_cold
     - xff_hot_low
     - xss_passive_low
     - xff_passive_high
   * - freq_pvt (trim), at most 2.5 %
     - 0.565 % (code 67)
     - 0.793 % (code 12)
     - 0.915 % (code 17)
     - 0.462 % (code 107)
   * - comp_margin (trim), at least 50 mV
     - 216.5 (tail)
     - 101.4 (pair)
     - 191.2
     - 112.2
   * - start_ratio (bias), at least 3
     - 10.67
     - 10.64
     - 12.33
     - 8.01
   * - ready_held (bias), at least 0 ns
     - 0.730
     - 0.543
     - 0.730
     - 0.543
   * - trim_reach_low, at most 9.4 MHz
     - 6.978
     - 9.289
     - 9.109
     - 5.590
   * - trim_reach_high, at least 10.6 MHz
     - 13.728
     - 18.598
     - 17.902
     - 11.170
   * - trim_dc span down and up, reversals
     - 28.93, 39.81 %, 0
     - 29.40, 41.35 %, 0
     - 28.91, 39.70 %, 0
     - 29.38, 41.10 %, 0
   * - pm_reference (loop_ref), at least 55 deg
     - 68.54
     - 68.10
     - 64.92
     - 80.62
   * - pm_integrator (loop_int), at least 55 deg
     - 74.51
     - 70.18
     - 69.38
     - 82.52
   * - pm_integrator_drawn (core_loop), at least 55 deg
     - 77.74
     - 68.32
     - 69.30
     - 82.37
   * - comparator delay (comp), at most 10 ns
     - 6.677
     - 5.692
     - 6.679
     - 5.692
   * - code 64, untrimmed (trim --code 64), no row
     - 9.819 MHz
     - 13.159 MHz
     - 12.815 MHz
     - 7.916 MHz

The xff_passive_high case of item 3 now holds: its search found code 107
with freq_pvt 0.462 %, and ready stayed high until EN fell at every
temperature and supply. The thinnest margins left are trim_reach_low at
xss_passive_low (9.109 MHz, 3.1 % under the 9.4 MHz limit), the pair's
headroom at ff and 85 C (101.4 mV) and start_ratio at xff_passive_high,
-40 C and 1.98 V (8.01).

5. The fourth run (`make crossings` of commit c2e7198, after the supply
   changes of section 1.12, on the extracted core, with the operating-point
   check) made 40 runs in 34.0 minutes of wall time and 113.5 core-minutes
   on 8 cores. 39 met every row. loop_int at xss_cold gave no figure: five
   of its operating points came from the transient fallback, which the
   bench refuses. Section 1.12, item 10, gives the cause and the fix (gmin
   1e-13 S in loop_int), after which `signoff sim` of loop_int met
   pm_integrator at all four corners; the whole target was not run again.
   The supply rows hold at every crossing corner. Before the shared
   inner-node guesses of section 1.12, item 9, trim_ends at xss_cold had
   found no operating point at code 127.

.. list-table:: Crossing corners, fourth run
   :header-rows: 1

   * - Figure
     - xss_cold
     - xff_hot_low
     - xss_passive_low
     - xff_passive_high
   * - freq_pvt (trim), at most 2.5 %
     - 0.592 % (code 67)
     - 0.581 % (code 13)
     - 0.243 % (code 19)
     - 0.279 % (code 107)
   * - supply_sens (trim), at most 0.3 %/V
     - 0.081
     - 0.122
     - 0.055
     - 0.121
   * - supply_current, capacitance, switching (trim), %/V
     - 0.045, 0.018, 0.055
     - 0.071, 0.022, 0.112
     - 0.073, 0.013, 0.055
     - 0.076, 0.024, 0.070
   * - comp_margin (trim), at least 50 mV
     - 219.0
     - 98.8
     - 194.5
     - 110.4
   * - start_ratio (bias), at least 3
     - 10.48
     - 10.48
     - 12.13
     - 7.87
   * - ready_held (bias), at least 0 ns
     - 0.729
     - 0.543
     - 0.729
     - 0.543
   * - trim_reach_low, at most 9.4 MHz
     - 6.980
     - 9.265
     - 9.049
     - 5.599
   * - trim_reach_high, at least 10.6 MHz
     - 13.736
     - 18.559
     - 17.783
     - 11.187
   * - trim_dc span down and up, reversals
     - 28.93, 39.86 %, 0
     - 29.41, 41.40 %, 0
     - 28.91, 39.68 %, 0
     - 29.38, 41.09 %, 0
   * - pm_reference (loop_ref), at least 55 deg
     - 68.72
     - 68.87
     - 65.09
     - 80.71
   * - pm_integrator (loop_int), at least 55 deg
     - no figure (74.50 after the fix)
     - 70.16 (70.19)
     - 69.34 (69.37)
     - 82.41 (82.49)
   * - pm_integrator_drawn (core_loop), at least 55 deg
     - 77.25
     - 66.64
     - 68.01
     - 82.37
   * - comparator delay (comp), at most 10 ns
     - 6.677
     - 5.692
     - 6.679
     - 5.692
   * - code 64, untrimmed (trim --code 64), no row
     - 9.822 MHz
     - 13.126 MHz
     - 12.730 MHz
     - 7.928 MHz

The thinnest margins are now trim_reach_low at xff_hot_low (9.265 MHz,
1.4 % under the 9.4 MHz limit, as at fast_hot), the pair's headroom at ff
and 85 C (98.8 mV) and start_ratio at xff_passive_high, -40 C and 1.98 V
(7.87).

1.12 Supply sensitivity
-----------------------

The trimmed frequency rose by 1.41 to 1.84 %/V between 1.62 and 1.98 V,
as much as the whole temperature range moved it. The trim bench now splits
each temperature's change at the trimmed code into three parts, from the
runs at 1.62 and 1.98 V that it makes anyway: the mean ramp current (the
ramp source cascode's channel current over whole periods), the ramp node's
capacitance (that current's charge from 0.20 to 0.45 V of each ramp over
0.25 V), and the switching charge, which is what is left of the total.
Rows supply_sens (at most 0.3 %/V) and supply_current, supply_capacitance
and supply_switching (0.10, 0.05 and 0.15 %/V) take the largest magnitude
over -40, 27 and 85 C. A separate supply-bench run would have repeated the
trim bench's transients at code 64, so the split is printed by the trim
bench.

1. The split before the change is listed below, from `signoff sim
   signoff/minroc.toml trim --corner C` of commit fb8e129, whose circuits
   are those of the clean-clone CI run of ea15ce0 (codes 64, 114 and 12).

   .. list-table:: Supply sensitivity before the change, %/V
      :header-rows: 1

      * - Corner, temperature
        - Total
        - Current
        - Capacitance
        - Switching
      * - tt, -40 / 27 / 85 C
        - +1.680 / +1.619 / +1.548
        - +0.315 / +0.287 / +0.228
        - +0.110 / +0.124 / +0.150
        - +1.255 / +1.208 / +1.169
      * - slow_cold, -40 / 27 / 85 C
        - +1.598 / +1.541 / +1.481
        - +0.307 / +0.305 / +0.273
        - +0.103 / +0.116 / +0.128
        - +1.188 / +1.120 / +1.080
      * - fast_hot, -40 / 27 / 85 C
        - +1.841 / +1.653 / +1.412
        - +0.278 / +0.203 / -0.011
        - +0.123 / +0.138 / +0.188
        - +1.439 / +1.313 / +1.234

2. The current part came from I_P, whose beta multiplier mirror followed
   the supply (section 1.3, item 7), and the capacitance part from the
   ramp source cascode's drain junction in a well on vdd (section 1.4,
   item 6). The comparators' input pairs also sit in a well on vdd, for
   their headroom (section 1.2, item 4). Their charge on a ramp from 0.15
   to 0.60 V is 2.44 fF at 1.62 V and moves -0.070 fF/V at tt (-0.070 at
   slow_cold, -0.078 at fast_hot), from `signoff sim signoff/minroc.toml
   comp_input --corner C`. On the 1.28 pF ramp node that is 0.006 %/V,
   against the 0.05 %/V of the capacitance part, so the wells stay on vdd.

3. The switching part was split by event on the whole oscillator at tt,
   27 C and code 64, in test copies that drove one group of switch gates
   through a controlled source with a swing fixed at 1.8 V and the same
   edges. The share of an event is the figure with the real gates less the
   figure with the fixed swing. The core's bottom-plate dummies take their
   gate from local inverters, so the sampling case fixed their swing too.
   Each share is listed below.

   .. list-table:: Share of each switching event, tt, 27 C, code 64, %/V
      :header-rows: 1

      * - Event
        - Switches
        - Switching part
      * - discharge opening
        - xdis1, xdis2
        - -0.118
      * - Cs joining the ramp
        - xs1r, xs2r (core)
        - +0.754
      * - steering on and off
        - xst1, xst2
        - -0.090
      * - sampling, bottom plate
        - xs1b, xs2b and their dummies (core)
        - +0.679
      * - dump into the integrator
        - xs1s, xs2s (core)
        - +0.721
      * - every switch gate above at once
        -
        - +2.002

   The top-plate switch's channel and overlap charge lifts the ramp's
   start as Cs joins, and the dump and bottom-plate charge lands on Cs's
   top plate, which is dumped into Cint, so it moves the servoed peak
   C_R / Cs (about 4) times as far as the same charge on the ramp. The
   steering switch takes its channel charge from one ramp as it closes and
   gives it back as it opens, and what it leaves on its source node passes
   to the other ramp, so its charge nets out over each half period.

4. The rest of the switching part does not follow the gate swing. On a
   testbench of the ramp cell, the logic and the extracted core with an
   ideal charging current of 12.07 uA (run outside the project), the
   frequency moved +1.336 %/V, and +0.004 %/V with the logic and the core
   both on a fixed 1.8 V rail. With only the logic on the fixed rail (and
   the core's dummy inverters with it) it moved +0.015 %/V, so the
   comparators and the integrator's op-amp carry almost none of it. With
   every switch gate at a fixed 1.8 V swing but the logic on VDD it moved
   -0.53 %/V. That remainder follows the logic's delays and edge rates,
   not its swing, and no dummy on a gate net takes it out.

5. Three changes were tried on the switching part, each run with the
   trim bench's ``Bench`` class on the whole oscillator at 1.62 and
   1.98 V (exploration runs outside the project).

   * Attempt 1: a half-size dummy on each ramp for the discharge switch
     and a 3/0.15 um dummy for the join, each driven by a local inverter
     from its switch's gate net, so the dummy's edge lies on the switch
     edge. The switching part fell to +0.61 %/V at tt (+0.59 slow_cold,
     +0.62 fast_hot, 27 C, code 64, capacitance window 0.25 to 0.50 V),
     and to +0.75 %/V with the new bias and the 0.20 to 0.45 V window.
   * Attempt 2: a 0.6/0.15 um dummy on each Cs top plate in the drawn
     core, on the bottom plate's inverted phase (s1botn, s2botn), drawn and
     clean in DRC and LVS. It took the core's own share down to +0.08,
     -0.03 and -0.04 %/V at tt, slow_cold and fast_hot at 27 C, but the
     whole oscillator was left at -0.79 %/V of switching at tt, since the
     remainder of item 4 stayed. An earlier 1.8 um trial of it moved the
     slope by -4.4 %/V at slow_cold and -40 C against -2.1 %/V at tt,
     because at 0.6 V and 1.62 V it sits near its threshold there. It was
     not taken, and the drawn core is unchanged.
   * Attempt 3: the join dummy of attempt 1 sized past the join charge,
     so that the ramp start takes the dump's, the bottom plate's and the
     remainder's share as well. At tt, 27 C and code 64 the switching part
     was +0.748, +0.246 and +0.001 %/V at 3, 5 and 6 um. At 6 um it stayed
     within 0.12 %/V at every CI corner's process and -40, 27 and 85 C
     (codes 64, 114 and 12). The join dummy sits on the ramp at its start,
     near 0.13 V, so it is far from its threshold at every corner. This
     is the design.

   The dummies, the lower start and the new bias moved code 64 at tt,
   27 C and 1.80 V from 10.020 to 9.842 MHz, so C1 and C2 went from 22.04
   to 21.70 um square, with tt trimming at code 64 again.

6. The split after the change is listed below, from the clean-clone CI
   run of commit f685426 (codes 64, 114 and 13). Every row of the
   specification still holds, freq_pvt fell from 0.493, 0.777 and 0.792 %
   to 0.391, 0.507 and 0.581 %, and comp_margin is 179.7, 242.3 and
   98.8 mV. `signoff sim signoff/minroc.toml trim --corner C` of commit
   69c9b1c, before the shared inner-node guesses (item 9), gave figures
   within 0.025 %/V of these (tt at -40 C: +0.073 against +0.049 %/V).
   That is about 0.009 % of frequency over the 0.36 V, the same as the
   spread of a settled run's last periods, so the rows resolve about
   0.03 %/V.

   .. list-table:: Supply sensitivity after the change, %/V
      :header-rows: 1

      * - Corner, temperature
        - Total
        - Current
        - Capacitance
        - Switching
      * - tt, -40 / 27 / 85 C
        - +0.049 / +0.024 / -0.023
        - +0.066 / +0.046 / +0.027
        - -0.021 / -0.016 / -0.016
        - +0.003 / -0.006 / -0.034
      * - slow_cold, -40 / 27 / 85 C
        - +0.039 / -0.001 / -0.049
        - -0.026 / -0.041 / -0.059
        - -0.022 / -0.019 / -0.012
        - +0.086 / +0.059 / +0.021
      * - fast_hot, -40 / 27 / 85 C
        - +0.061 / -0.057 / -0.122
        - +0.071 / +0.045 / +0.012
        - -0.017 / -0.021 / -0.022
        - +0.006 / -0.081 / -0.112

   The changes add 2.5 uA at tt (idd 182.5 uA in the clean-clone CI run
   of commit ea15ce0, 185.0 uA in that of f685426), against the 10 uA
   allowed: 0.43 uA in the bias cell, 1.87 uA in the reference branch
   (the ramp source's cascode bias) and 0.41 uA in the dummies' inverters
   at the top level. idd_off at fast_hot rose from 2002 to 2369 nA (limit
   3000 nA): 256 nA more in the reference branch and 111 nA in the
   inverters, the other blocks unchanged.

7. The temperature curve of the trimmed frequency at 1.80 V, the parabola
   through the trim bench's points at -40, 27 and 85 C, moved as listed
   below. The slope fell by 1 to 3.5 ppm/K, mostly from I_P's larger
   temperature rise (section 1.3, item 7), and the curvature by 0.02 to
   0.03 ppm/K2. The second trim point is set from the curve after the
   change.

   .. list-table:: Temperature curve at 1.80 V, before and after
      :header-rows: 1

      * - Corner (code)
        - Slope at 27 C, before, after (ppm/K)
        - Curvature, before, after (ppm/K2)
      * - tt (64, 64)
        - -26.23, -29.22
        - -0.575, -0.593
      * - slow_cold (114, 114)
        - -41.71, -42.82
        - -0.541, -0.571
      * - fast_hot (12, 13)
        - -27.73, -31.19
        - -0.574, -0.597

8. The DC charging current at code 127 still moves -0.24, -0.18 and
   -0.60 %/V at tt, slow_cold and fast_hot (bias, reference branch and
   string, ramp node held at 0.36 V), because M0 and the ramp source sit
   near the edge of saturation there at 1.62 V and their cascodes' drains
   differ. No CI corner trims there (the highest trimmed code at the
   crossing corners was 107), and code 127 is not judged for supply.

9. The first `make crossings` after the change stopped at xss_cold:
   trim_ends found no operating point for code 127 at -40 C and 1.62 V
   (gmin and source stepping failed, and the transient fallback hit a
   too-small time step), where the run before the cascode bias had passed.
   The trim bench gave guesses only for the bias cell's outer nodes and the
   reference branch, not for the new cascode bias nodes and the op-amp's
   inner nodes. It now takes the shared guesses of running_detail as well,
   with the ready ramp's own guesses set to its initial condition (ready
   still low). The same point then converged with dynamic gmin stepping,
   and `signoff sim crossings/minroc.toml trim_ends --corner xss_cold` gave
   13.736 and 6.980 MHz at codes 127 and 0.

10. The `make crossings` run of commit c2e7198 lost pm_integrator at
    xss_cold: five of loop_int's operating points came from the transient
    fallback, which the bench refuses. Its deck holds two bias cells (one
    for the loop, one for the transfer core), and with the cascoded bias
    gmin stepping from ngspice's default 1e-12 S failed on it at ss,
    -40 C and 1.62 V, while with one bias cell it converged; the design
    before the change had needed true gmin stepping there. Guesses for the
    bias cells' inner nodes and for the integrator, more gmin steps and
    more Newton iterations did not help.
    loop_int now sets gmin to 1e-13 S, from which source stepping finds
    the point. `signoff sim` of loop_int then met pm_integrator at the
    three CI corners (76.13, 78.67 and 71.84 deg) and at the four crossing
    corners (74.50, 70.19, 69.37 and 82.49 deg at xss_cold, xff_hot_low,
    xss_passive_low and xff_passive_high).
