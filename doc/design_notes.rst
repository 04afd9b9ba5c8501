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
