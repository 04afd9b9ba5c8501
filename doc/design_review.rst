=====================
MINROC Design Review
=====================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. Cases R1 to R10 come from that
review and were folded into the plan before any circuit was drawn. Cases S1
and S2 come from a second reading of the plan. Cases N1 and N2 were added when
later work changed the architecture, and N3 to N7 when the project was run
from a fresh clone and its sign-off was fitted to CI. Cases D1 to D5 come
from putting the extracted core into the whole-oscillator benches and from
the comparator change that came with it, X1 to X5 from the crossing
corners (MINROC Design Notes, sections 1.10 and 1.11), X6 from the
datasheet's noise curve and X7 from its trim procedure and a row's
description. Case T2 comes from the review of the supply term and the
second trim point (T1, T3 and T5 come with the second trim
point and T4 with the drawing of the other blocks). Cases C1 to C8 come
from the change of the charging-current reference (source degeneration of
M0 and the ramp source, and the ramp source's gate filter): C1 is the
margin that the change was made for, and C2 to C7 come from a review of the
changed cell by a reviewer who had no part in it and had the specification
and the cell. Each case is listed with the run that covers it; a run that
has not been made is said to be open.

.. list-table:: Review cases
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - With the whole string carrying I, M0's drain follows the code up to
       1.32 V at code 127 on slow_cold, so the copy follows code and supply.
     - serious
     - Kelvin trim: the force tree feeds the selected group of 16 taps and the
       sense tree reads the exact tap; M0 and the ramp source are cascoded.
     - trim_dc at every corner (m0_vsd_code127_mv, cascode_vsd_code127_mv,
       step_max_high_codes_pct); trim bench supply points
   * - R2
     - One op-amp cannot both settle the integrator in 10 ns and hold 55
       degrees in the reference loop, where M0 is a third gain stage.
     - serious
     - Miller capacitor and zero resistor are instance parameters: 0.5 pF in
       the integrator, 12.8 pF in the reference loop.
     - loop_ref at codes 0, 64 and 127; loop_int in both switch phases with
       the one-transfer residual_mv; startup.settle_us
   * - R3
     - Sampling while I still charges the ramp loses charge and leaves a
       tracking lag and injection of about 1 % of frequency.
     - serious
     - Phase order in minroc_logic: steer first, wait two delay units, open
       the bottom plate, then the top plate; 4 um top-plate switch, bottom
       switch with a half-size dummy.
     - loop_int transfer run; startup and trim benches (frequency is read
       from whole-circuit transients); model_match at every corner, with
       the planted transfer-phase fault
   * - R4
     - pfet_01v8 needs 1.12 to 1.22 V of V_SG at ss, -40 C, so PMOS pairs
       and stacks do not fit under 1.62 V.
     - serious
     - pfet_01v8_lvt for every pair and PMOS stack.
     - loop_ref and loop_int print pair_margin_mv at every corner
   * - R5
     - Node B falls to 0.187 V at code 0 and 85 C, below what the PTAT sink
       needs.
     - minor
     - R_P of 18 units (41.9 kOhm), I_P of 3.2 uA from a cascoded sink that
       holds within 0.36 % from 0.2 V to 0.8 V.
     - trim_dc vb_code0_mv and step_max_low_codes_pct at fast_hot
   * - R6
     - Heads of res_high_po have no temperature coefficient, so short
       segments drift from the string's coefficient.
     - minor
     - Every segment, R_P and R_B share one make-up (head 0.23, body 0.19,
       generic 0.58 of the resistance), typed out by scripts/gen_trim.py.
     - trim bench temperature points at every corner (temp_dev_max_pct)
   * - R7
     - A 1002-count search threshold is +0.20 %, not half a step.
     - minor
     - Residual budget of 0.36 %; the transistor bench keeps a bit at or
       under 10.028 MHz.
     - tests/test_search.py on a geometric table swept across one step;
       trim.err_27c_pct at tt
   * - R8
     - temp_dev_max_pct needs 1.80 V points at -40 C and 85 C.
     - minor
     - The trim bench runs nine points a corner.
     - trim bench at every corner
   * - R9
     - EN falling cuts a CLK pulse short.
     - minor
     - The CLK gate is a latch that only changes while the internal clock is
       low, and the bias stays enabled until the gate has closed.
     - benches/en_fall.sp, rows en_fall_first_pulse, en_fall_second_pulse
       and restart_pulse (at least 20 ns, as glitch_free) and
       restart_ready_held (at least 0 ns) at every CI corner. EN falls
       0.5 us after ready, rises 0.3 us later and falls again 0.37 us after
       the restart's ready. `signoff sim signoff/minroc.toml en_fall` at each
       corner: at tt the first fall came inside a high pulse, which ended
       whole 29.7 ns later, and the second in a low phase; at slow_cold both
       came inside high pulses (65.3 and 64.1 ns); at fast_hot the first in
       a low phase and the second inside a high pulse (31.2 ns). The
       narrowest pulse was 49.8, 65.1 and 37.6 ns, CLK stayed low after each
       fall, and the restart gave 3, 3 and 5 periods before the second fall.
   * - R10
     - The CI time table assumed a simulation speed that was never measured.
     - minor
     - Measured: about 45 s of CPU per simulated microsecond of the whole
       oscillator with the tolerances the benches need.
     - CPU and wall time of each bench in the README, from the clean-clone
       CI run of commit eba4ad4
   * - S1
     - With EN low the integrator has no bias, so V_TH floats; released by EN
       alone it can start near 1.09 V and starve the comparator.
     - serious
     - minroc_bias supplies rdy 1 to 3 us after its currents start. Until
       rdy rises the integrator is powered and shorted (V_TH = V_REF), ramp 1
       is held empty and the latch is reset.
     - startup at every corner, from EN rising
   * - S2
     - A 12 us start-up run cannot fail the 20 us settling limit.
     - serious
     - Settling is judged against the final period of a second run in the
       same deck, which starts with the bias and reference loop at their
       operating point, so a slow tail in the start-up run stays outside
       0.1 % and fails. The start-up run lasts until ready plus 44 periods,
       and 32 periods within 0.1 % must follow the settling point.
     - startup.settle_us, startup.period_pp_pct at every corner;
       tests/test_meas.py with a 1 % tail of 20 us time constant, which
       fails a run that ends at 11 us and settles at 46 us in a long one
   * - N1
     - The force and sense switches were nfet_01v8; at slow_cold the force
       tree could not pass the current near code 127 and the loop railed.
     - serious
     - nfet_01v8_lvt switches in both trees.
     - trim_dc and loop_ref at slow_cold
   * - N2
     - The operating point of the reference branch does not always converge
       at slow_cold, and ngspice's transient fallback gave a code 3.7 % off.
     - serious
     - trim_dc held each code for 1 us in one transient until the gate
       filter came (C5). It now reads every code from its own operating
       point with nodesets and a 1e-6 tolerance, and refuses a run whose log
       shows the transient fallback.
     - trim_dc at every corner and in every mismatch sample
   * - N3
     - `make sim`, the main job, failed on a fresh clone: the 6 us run held
       only 6 periods after ready, where 16 are measured.
     - serious
     - The run lasts 8 us from t = 0 (28 periods after ready), the kit is
       taken from $PDK_ROOT, and CI runs `make sim` before `make check`.
     - `make sim` in .ci/run on a clean clone
   * - N4
     - One sign-off took about 457 core-minutes, so a 2-core machine could
       not finish CI in its 120 minutes.
     - serious
     - The startup bench takes its final period from a settled run, the trim
       search runs only the codes that bracket the seven-step search's
       code, runs are sized by period count and an unsettled run runs
       again for six periods more, and every whole-oscillator transient
       has a 0.5 ns step limit.
     - CPU and wall time of the clean-clone CI run, whole and by bench, in
       the README
   * - N5
     - loop_ref's operating point came from ngspice's transient fallback at
       slow_cold, so its AC analysis could linearise about an unsettled
       point.
     - minor
     - Nodesets on the reference branch from the settled fallback answer;
       Newton converged directly at every corner and code. After the gate
       filter came (C5) the nodesets were taken again from the operating
       point at slow_cold, code 0, and Newton or its gmin stepping converges
       without the fallback.
     - loop_ref at every corner (pm_reference moved by under 0.01 degree)
   * - N6
     - loop_int's replica is a schematic, so the integrator loop was never
       judged with the drawn core's wiring.
     - serious
     - core_loop drives the extracted core's vref pin with AC and reads V_TH;
       the loop gain is estimated as H / (H0 - H) because the feedback is
       capacitive.
     - core_loop at every corner on the extracted core (pm_integrator_drawn);
       the method checked against loop_int on the schematic at tt
   * - N7
     - loop_int's replica op-amp and comparators shared the core's bias
       outputs, so every op-amp in that bench ran on half its current.
     - minor
     - The core in loop_int takes a bias cell of its own.
     - loop_int at every corner (pm_integrator)
   * - C1
     - mismatch_sigma was 1.43 % against 1.5 % on CI's 30 samples, and a
       run of 60 more samples on other seeds of the same deck, made outside
       the sign-off, gave 1.48 % (one half of them 1.56 %), so the row held
       by the choice of seeds. The mirror
       (M0 and the ramp source, 12/3 um) carried 1.29 % of it.
     - serious
     - 16.7 kOhm of res_high_po in the sources of M0 and the ramp source
       (about 0.2 V at code 64), which divides their V_T mismatch by 1 + gm R.
       The mirror's share fell to 0.59 %.
     - mismatch bench with every part printed, 30 samples at tt (0.846 %,
       `signoff sim`); the same bench with 300 samples at tt (0.796 %, the
       mirror 0.551 %); mismatch_sigma in the clean-clone CI run of commit
       08aa097 (0.846 %)
   * - C2
     - fast_hot, every code: rdy rises 3.0 us after EN while vg, at 1.02 to
       1.16 V, has just settled, and the NMOS precharge switch had 0.82 V of
       gate drive against a 0.85 V threshold. cf lagged vg by 18 to 44 mV,
       the charging current stepped by 3 to 12 % at rdy and took 21.6 to
       27.6 us to come within 0.1 %; the startup bench gave no settled
       figure (period 3.15 % off at its end).
     - serious
     - Every filter switch is a transmission gate, and the precharge
       resistor is 10 kOhm (0.1 us with C_F).
     - start-up deck of bias, reference branch and string from EN rising at
       fast_hot, code 0 (0.078 % above final 0.2 us after rdy, 0.027 % after
       5 us); startup bench at fast_hot (settle 3.31 us, spread 0.011 %,
       `signoff sim`); startup at every corner in the clean-clone CI run of
       commit 08aa097 (settle 5.11, 8.62 and 3.31 us)
   * - C3
     - slow_cold, code 127: the cascode bias resistor carries the PTAT
       ib_cas (1.36 uA there) and gave back less than the degeneration took,
       so M0 kept 33 mV over V_DSAT (76 mV before the change).
     - minor
     - xrcb lengthened from 160 to 190 um.
     - trim_dc at slow_cold (m0_vsd_code127_mv 327 mV, `signoff sim`)
   * - C4
     - Reference loop with C_F on the op-amp output before rdy, and with the
       degeneration lowering M0's gain.
     - none (held)
     - Before rdy C_F hangs on vg through 10 kOhm; after rdy through the
       530 kOhm of R_F.
     - loop_ref in both rdy states at codes 0, 64 and 127 at every corner
       (70.1 degrees worst, fast_hot before rdy, in the clean-clone CI run
       of commit 08aa097)
   * - C5
     - With C_F on the ramp source's gate before rdy, the loop recovered
       slowly from the force tree's group change, and trim_dc, then a
       transient in that state, refused code 112 at tt and slow_cold.
     - minor
     - C_F stays off the ramp source until rdy, and trim_dc reads each code
       from a DC operating point in the state after rdy.
     - trim_dc at every corner and in every mismatch sample
   * - C6
     - The op-amp output vg falls to 0.30 V at slow_cold, code 127, since
       M0's source sits 0.27 V lower.
     - none (held)
     - The output stage keeps 250 mV over its V_DSAT there.
     - operating points of the review at codes 0, 64, 120 and 127 at every
       corner; trim_dc sense_error_max_uv at slow_cold
   * - C7
     - EN falling and rising again sends the filter back to its precharge
       state and through the hand-over once more.
     - minor
     - None needed: after the restart CLK ran 3, 3 and 5 periods at tt,
       slow_cold and fast_hot, with no pulse under 37.6 ns, and ready fell
       0.81, 64.9 and 31.6 ns after EN's second fall.
     - rows restart_pulse and restart_ready_held (en_fall at every CI corner,
       `signoff sim signoff/minroc.toml en_fall --corner C`)
   * - C8
     - One trim_ends run at slow_cold, code 0, took ngspice's transient
       fallback for its first operating point, which ignored the ready
       shortcut's .ic and started with rdy high.
     - minor
     - The trim bench refused the run ("ready never rose"), as the startup
       bench's post step does; with the transmission gates the same run
       converged. The supply bench, now built on the trim bench's runs,
       refuses a fallback in the same way (minroc.oplog).
     - trim_ends at slow_cold (5.44 and 10.73 MHz, `signoff sim`)
   * - D1
     - Ramp wiring skew. The first drawn core put 35 fF of wiring on r1 and
       52 fF on r2, where the top level had estimated 12 fF each: a 1.6 %
       duty skew and 3 % more ramp charge, and with the extracted core
       trim_ends gave 10.31 MHz at code 127 at slow_cold against the
       10.6 MHz of trim_reach_high.
     - serious
     - The core was redrawn as a left-right mirror with each ramp route one
       straight column beside its pin: 4.50 fF on each ramp.
     - rows ramp_wiring and ramp_wiring_skew (core_wiring bench) in
       signoff/minroc_core.toml; CLK duty from the startup bench at every
       corner (49.7, 50.1 and 50.3 % at slow_cold, tt and fast_hot,
       `signoff sim`)
   * - D2
     - Comparator load on the ramp. The 10/0.6 um input pair was part of
       each ramp's capacitance and its gate charge moved with its PTAT bias
       and state: halving both comparators' bias moved the settled
       frequency by +0.34 to +0.43 %, which the integrated-error loop does
       not reject.
     - serious
     - The pair is 1/0.35 um; the loop cancels its larger offset.
     - ief_rejection row at every corner (at most 0.05 %; 0.018 to 0.023 %
       with the new pair, 0.34 to 0.43 % with the old one, `signoff sim`)
   * - D3
     - With the extracted core and the smaller pair every code ran about
       4 % faster, and code 0 at fast_hot gave 9.60 to 9.74 MHz against
       the 9.4 MHz of trim_reach_low.
     - serious
     - Ramp capacitors re-centred to 22.04 um (0.985 pF): tt runs at
       10.018 MHz at code 64. Both trim_reach rows hold with 0.7 % margin;
       the wider aims of 10.9 and 9.1 MHz are not reached (MINROC Design Notes,
       section 1.10, item 4).
     - trim_ends at every corner (10.679 MHz at slow_cold, 9.338 MHz at
       fast_hot, `signoff sim`) and at the four crossing corners
   * - D4
     - The startup bench's settled run at slow_cold found fewer than four
       CLK rising edges within 0.5 us of ready with the extracted core, and
       gave no figure.
     - minor
     - The window is 1 us.
     - startup at slow_cold (settle 8.63 us, `signoff sim`)
   * - D5
     - The planted transfer-phase fault crossed a net inside the core's
       schematic. With the core simulated from its layout, the patched
       schematic no longer matched the layout, the model bench had no core
       and gave no figure, and the faults check failed (clean-clone CI run
       of commit 21b9d3a).
     - minor
     - The same slip is planted at the top level: the core's s1sum pin on
       the s2sum net in cells/minroc.spice.
     - model_match under the fault, 5.72 % at tt (`signoff sim` of a
       patched copy); the faults check of the clean-clone CI run
   * - X1
     - ff transistors with high passives, -40 C, 1.98 V: the bias cell's
       start-up detector (half a unit) sank no more than its pull-up, the
       start node crept to 0.94 V, the kick held the ready ramp at ground,
       and ready fell 4.9 us before EN did. The trim search there gave no
       freq_pvt.
     - serious
     - The detector is two units and the pull-up a stack of four, so the
       detector can sink at least 8 times the pull-up's current at every
       corner, crossing corner, temperature and supply. The two earlier
       attempts and this one are in MINROC Design Notes, section 1.11, item 3.
     - rows ready_held and start_ratio (bias bench at -40 and 85 C, 1.62
       and 1.98 V, at every corner in signoff/minroc.toml and at the
       crossing corners in crossings/minroc.toml), ready_held_mismatch and
       start_ratio_mismatch (30 samples at -40 C and 1.98 V at every CI
       corner); start_ratio 8.01 at xff_passive_high, -40 C, 1.98 V
       (`signoff sim`)
   * - X2
     - The bias testbench watched 6.4 us after EN, so at slow_cold (ready
       at 8.2 us) and xss_cold it printed no ready current and took idd
       inside the ready transition, with no row to notice.
     - minor
     - EN stays high for 14 us, ready times come from crossings that void
       the run when ready never rises, and idd is taken after ready.
     - bias at slow_cold (rdy_us 8.15, `signoff sim`); `make crossings`
   * - X3
     - Crossing corners with the new comparator pair before the ramp
       capacitors were re-centred: code 0 gave 9.568 MHz at xff_hot_low.
     - serious
     - Covered by D3.
     - trim_ends at the four crossing corners (9.287 MHz at xff_hot_low,
       9.107 MHz at xss_passive_low, `make crossings`)
   * - X4
     - The comp bench read the input pair's headroom at 0.6 V input
       (28.5 mV at fast_hot, 33.7 mV at xff_hot_low), but the loop settles
       V_TH at 516 to 527 mV on ff. At fast_hot, 85 C and 1.62 V the pair sat
       61.5 mV short of saturation at the settled threshold, and no row
       judged it.
     - serious
     - The pair's well is on vdd, whose body effect lifts its threshold by
       0.1 to 0.2 V, and the mirror loads and gain device are 3/1 um with their
       3 um2 kept. Row comp_margin (at least 50 mV) judges a bench copy of
       the comparator at the settled V_TH and bias current in the trim
       bench (MINROC Design Notes, section 1.2, item 4).
     - comp_margin from the trim bench at fast_hot, tt and slow_cold
       (101.4, 181.6 and 239.6 mV, `signoff sim`); comp bench at every CI
       and crossing corner at the measured V_TH, both supply ends; the trim
       bench at the four crossing corners (101.4 to 216.5 mV, third crossing
       run, MINROC Design Notes, section 1.11, item 4)
   * - X5
     - Benches that take a DC operating point relied on Newton finding the
       running state of a circuit that also has a zero-current state. With
       the stronger start-up detector every one of trim_dc's 129
       operating points at slow_cold needed gmin stepping and 9 came from
       ngspice's transient fallback; the supply bench did not look for the
       fallback, and two benches kept their own copies of the guesses.
     - serious
     - One file of running-state nodesets that every such bench includes;
       minroc.oplog refuses the transient fallback, failed source stepping
       and nodesets on missing nodes in every such bench; trim_dc moves its
       guesses to its own first solution, and every whole-oscillator run
       takes its bias guesses from the bias-only run at its own
       temperature and supply (MINROC Design Notes, section 1.5, item 14).
     - trim_dc at tt, slow_cold, fast_hot and 30 samples (no fallback, 6
       gmin steppings); loop_ref, loop_int and trim_dc at the crossing
       corners; tests/test_oplog.py; the clean-clone CI run
   * - X6
     - The jitter estimate ran at code 64 at every corner, where the part
       runs at its trimmed code. At fast_hot the trimmed code 12 carries
       10.5 uA against 14.0 uA at code 64, and the estimate read 160 ppm
       where the trimmed part gives 196 ppm.
     - moderate
     - The jitter bench finds the corner's trimmed code from a DC sweep of
       every code and one whole-oscillator run at code 64, and runs .noise
       there (MINROC Design Notes, section 1.9, item 11). jitter_stretch still
       holds at fast_hot, by 4 ppm.
     - jitter at tt, slow_cold and fast_hot in the clean-clone CI run of
       commit ea15ce0 (164.7, 141.7 and 196.0 ppm at codes 64, 114 and 12)
   * - X7
     - The trim procedure gave no wait after a TRIM change, and
       pm_integrator_drawn was called the loop's phase margin.
     - serious
     - Datasheet, section 7: wait 40 us. The row's description names its
       closed-loop, fixed-bias estimate.
     - None: documents alone
   * - T2
     - With the switching charge made fully independent of VDD, the DC
       current (0.28 %/V) and the ramp slope (0.50 %/V together) still
       exceed the 0.3 %/V of supply sensitivity at tt.
     - serious
     - The 0.3 %/V is split into ramp current 0.10, ramp-node capacitance
       0.05 and switching charge 0.15 %/V, each a row. The beta
       multiplier's PMOS mirror is cascoded, the ramp source's cascode
       bias is taken from ground with both cascode wells on their sources,
       and each ramp carries discharge and join dummies, the join dummies
       sized past the join charge to balance the integrator's share
       (MINROC Design Notes, sections 1.3, 1.4 and 1.12). The comparators' pairs
       stay in their well on vdd (0.006 %/V).
     - supply_sens, supply_current, supply_capacitance and
       supply_switching from the trim bench at -40, 27 and 85 C at every
       CI corner (worst 0.122, 0.071, 0.022 and 0.112 %/V in the
       clean-clone CI run of commit f685426, MINROC Design Notes, section
       1.12, item 6); comp_input
       at every CI corner; the same rows at the four crossing corners
       (worst supply_sens 0.122 %/V, `make crossings` of commit c2e7198,
       MINROC Design Notes, section 1.11, item 5)
