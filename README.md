# MINROC

MINROC is a trimmed 10 MHz RC relaxation oscillator IP for SKY130 (sky130A,
1.8 V devices). It is the system clock of a low-power radio transceiver, so the
crystal can stay off until a link is needed. A single trim at 27 C sets the
frequency, and integrated-error feedback servoes every ramp's sampled peak onto
the reference, so comparator and latch delay and comparator offset drop out of
the period instead of being budgeted.

Every analog block is a hand-written SPICE subcircuit on the kit's devices,
except the trim string, which `scripts/gen_trim.py` types out. The integrator
and comparator core is also drawn, by the klayout.db script
`layout/minroc_core.py`. The test counter is synthesisable SystemVerilog that
goes through the kit's stock OpenROAD flow. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
VREF ──┬───────────────────────────────────────────────┐ V_set
       │                                               │
EN ──► bias (PTAT, start-up, rdy) ─► iref ─► I ─► ramp ─► core ──────► logic ──┬─► CLK
        │ bias currents, I_P        op-amp, M0,    C1, C2  integrator,   SR latch,  │
        └─────────────────────────► trim string   steer,  Cs1, Cs2,     phases,    │
TRIM[6:0] ────────────────────────► and trees     dump    comp1, comp2  CLK gate   │
TEST, GATE ───────────────────────────────────────────────────── counter (RTL) ─────► SDO
```

| Cell | File | Contents |
|------|------|----------|
| minroc_bias | cells/minroc_bias.spice | weak-inversion beta multiplier with a cascoded PMOS mirror, start-up, bias sinks, PTAT sink I_P, ready delay |
| minroc_opamp | cells/minroc_opamp.spice | two-stage Miller op-amp, pfet_01v8_lvt pair, Miller capacitor and zero resistor as instance parameters |
| minroc_iref | cells/minroc_iref.spice | reference op-amp (12.8 pF Miller), degenerated and cascoded M0 and 1:1 ramp source, cascode bias from ground with the cascode wells on their sources, 30 kHz gate filter of the ramp source from rdy, R_P, 2 pF V_REF filter |
| minroc_trim | cells/minroc_trim.spice | 128-tap geometric string (0.54 % a step), 7-level sense tree, 3-level force tree (generated) |
| minroc_runit | cells/minroc_runit.spice | unit resistor whose make-up every string, R_P and bias resistor share |
| minroc_ramp | cells/minroc_ramp.spice | two 0.955 pF MIM ramps, NMOS steering and discharge, dummies for the discharge and top-plate switch charge |
| minroc_core | cells/minroc_core.spice | integrator (op-amp, 0.5 pF Cint, reset switch), two 0.25 pF sampling capacitors with bottom-plate switches and dummies, two comparators |
| minroc_comp | cells/minroc_comp.spice | two-stage continuous-time comparator, 1/0.35 um pfet_01v8_lvt input pair in a well on vdd, 3/1 um NMOS mirror and gain device |
| minroc_logic | cells/minroc_logic.spice | SR latch, seven-unit phase delay line, break-before-make steering, glitch-free CLK gate, CLK buffer |
| minroc | cells/minroc.spice | top level, with estimated wire loads on the nets outside the core |
| minroc_core layout | layout/minroc_core.py | drawn core: side 2 the mirror image of side 1 (sampling capacitor, switches, comparator, ramp pin), common-centroid op-amp pair with dummies, 126.0 by 100.4 um |
| minroc_counter | rtl/minroc_counter.sv | GATE synchroniser, 16-bit cycle counter, serial shifter with a start bit (SystemVerilog, sky130hd) |

## Results

The figures below come from the clean-clone CI run of commit f685426
(`bash .ci/run` with an empty HOME, 2026-12-26, 8 cores). signoff/minroc.toml
ended `SIGNOFF PASS` with every row met and all three planted faults caught.
The datasheet (MINROC Datasheet, section 4) gives every row's figure at
each corner, written by `scripts/datasheet_tables.py` from the values that
signoff recorded in this run, with the supply current by block, the current
with EN low, the wake-up times and the supply sensitivity. The
whole-oscillator benches (trim, trim_ends, startup, supply, en_fall,
mismatch, ief_rejection and the model bench) simulate the core as drawn and
extracted by Magic, with the other blocks' schematics and estimated wire
loads on the nets outside the core; the column Netlist says so for each row
("extracted core"). Rows whose benches hold no core (trim_dc, loop_ref,
loop_int, jitter, bias) come from schematics. model_match compares the
real-number model, with parameters from block runs on the extracted core,
with the whole oscillator on the extracted core. The jitter bench takes
its trimmed code from a DC sweep and a whole-oscillator run on the extracted
core, and its .noise run is on the schematic. signoff words every
whole-oscillator row as met on the schematic, since the blocks other than
the core are schematics. Worst is the worst over the corners tt, slow_cold
and fast_hot, or over 30 fixed-seed mismatch samples (at tt, or at every CI
corner where the row says so).

| Row | Limit | Worst | Where | Netlist | Status |
|-----|-------|-------|-------|---------|--------|
| freq_trimmed_27c | at most 0.5 % | 0.023 % (code 64) | tt | extracted core | met |
| freq_pvt | at most 2.5 % | 0.581 % | fast_hot | extracted core | met (tt 0.391, slow_cold 0.507) |
| trim_reach_low | at most 9.4 MHz | 9.262 MHz | fast_hot | extracted core | met, 1.5 % margin (tt 7.081, slow_cold 5.447) |
| trim_reach_high | at least 10.6 MHz | 10.715 MHz | slow_cold | extracted core | met, 1.1 % margin (tt 14.04, fast_hot 18.52) |
| trim_span_down | at least 20 % | 28.9 % | slow_cold | schematic | met (tt 29.2, fast_hot 29.4) |
| trim_span_up | at least 25 % | 39.8 % | slow_cold | schematic | met (tt 40.4, fast_hot 41.1) |
| trim_step | at most 0.6 % | 0.551 % | fast_hot | schematic | met (tt 0.541, slow_cold 0.537) |
| trim_monotonic | 0 steps | 0 | all | schematic | met |
| trim_step_mismatch | at most 0.6 % | 0.571 % | 30 samples | schematic | met |
| trim_monotonic_mismatch | 0 steps | 0 | 30 samples | schematic | met |
| mismatch_sigma | sigma at most 1.5 % | 0.855 % | 30 samples | extracted core | met |
| pm_reference | at least 55 deg | 69.7 deg | fast_hot | schematic | met, in both rdy states (tt 74.1, slow_cold 72.6) |
| pm_integrator | at least 55 deg | 71.8 deg | fast_hot | schematic | met (tt 76.1, slow_cold 78.6) |
| settle | at most 20 us | 10.57 us | slow_cold | extracted core | met (tt 5.91, fast_hot 3.86) |
| limit_cycle | at most 0.1 % | 0.0130 % | fast_hot | extracted core | met (tt 0.00569, slow_cold 0.00468) |
| glitch_free | at least 20 ns | 37.9 ns | fast_hot | extracted core | met (tt 49.9, slow_cold 64.8) |
| idd | at most 350 uA | 185.0 uA | tt | extracted core | met |
| model_match | at most 1 % | 0.458 % | fast_hot | model against extracted core | met (tt 0.411, slow_cold 0.448) |
| test_count | at most 1 count | 0.964 | tt | model | met |
| counter_bench | 0 failed checks | 0 | tt | model | met |
| counter_reset | 0 unknown outputs | 0 | tt | Icarus, RTL | met |
| flow_setup | at least 0 ns | 21.3 ns | slow, routed | routed counter | met |
| flow_hold | at least 0 ns | 0.171 ns | fast, routed | routed counter | met |
| flow_violations | 0 | 0 | routed | routed counter | met |
| ief_rejection | at most 0.05 % | 0.0211 % | tt | extracted core | met (slow_cold 0.0208, fast_hot 0.0200) |
| idd_off | at most 3000 nA | 2369 nA | fast_hot | extracted core | met, EN held low (tt 12.0, slow_cold 0.35) |
| comp_margin | at least 50 mV | 98.8 mV | fast_hot, 85 C, 1.62 V (pair, V_TH 513 mV) | extracted core, bench copy of the comparator | met (tt 179.7, slow_cold 242.3, tail) |
| supply_sens | at most 0.3 %/V | 0.122 %/V | fast_hot, 85 C | extracted core | met (tt 0.049 at -40 C, slow_cold 0.049 at 85 C) |
| supply_current | at most 0.1 %/V | 0.071 %/V | fast_hot | extracted core | met (tt 0.066, slow_cold 0.059) |
| supply_capacitance | at most 0.05 %/V | 0.022 %/V | fast_hot | extracted core | met (tt 0.021, slow_cold 0.022) |
| supply_switching | at most 0.15 %/V | 0.112 %/V | fast_hot | extracted core | met (tt 0.034, slow_cold 0.086) |
| ready_held | at least 0 ns | 0.543 ns | fast_hot, 85 C, 1.98 V | schematic | met at -40 and 85 C, 1.62 and 1.98 V |
| start_ratio | at least 3 | 9.10 | slow_cold, -40 C, 1.98 V | schematic | met (12 points, up to 34.2) |
| ready_held_mismatch | at least 0 ns | 0.557 ns | fast_hot, -40 C, 1.98 V, sample 24 | schematic | met, 30 samples at each CI corner |
| start_ratio_mismatch | at least 3 | 8.87 | slow_cold, -40 C, 1.98 V, sample 4 | schematic | met, 30 samples at each CI corner |
| en_fall_first_pulse | at least 20 ns | 37.9 ns | fast_hot | extracted core | met (tt 49.9, slow_cold 64.9) |
| en_fall_second_pulse | at least 20 ns | 37.9 ns | fast_hot | extracted core | met (tt 50.4, slow_cold 65.2) |
| restart_pulse | at least 20 ns | 37.9 ns | fast_hot | extracted core | met (tt 50.4, slow_cold 66.4) |
| restart_ready_held | at least 0 ns | 0.949 ns | tt | extracted core | met (slow_cold 62.8, fast_hot 34.3) |
| freq_temp_stretch (stretch) | at most 1 % | 0.567 % | fast_hot | extracted core | met (tt 0.391, slow_cold 0.507) |
| jitter_stretch (stretch) | at most 200 ppm | 194.5 ppm | fast_hot | schematic | met, estimate from .noise at each corner's trimmed code (tt 163.8 at code 64, slow_cold 133.8 at code 114, fast_hot at code 13) |

The trim search codes were 64 at tt, 114 at slow_cold and 13 at fast_hot,
and the jitter bench chose the same codes. supply_sens and its three parts
are the largest magnitude over -40, 27 and 85 C of the change of the
trimmed frequency from 1.62 to 1.98 V over its 1.80 V value, split by the
trim bench into the ramp current, the ramp node's capacitance and the
switching charge (MINROC Design Notes, section 1.12). The temperature
slope of the trimmed frequency at 27 C and 1.80 V was -29.19, -42.82 and
-31.18 ppm/K and its curvature -0.590, -0.577 and -0.599 ppm/K2 at tt,
slow_cold and fast_hot.
The planted faults were each caught in the same run: the reference Miller
capacitor at one tenth by pm_reference, Cs1's summing-node phase crossed to
Cs2's at the top level by model_match, and the counter restarting at 0 by
the counter bench. Every bench that takes a DC operating point refused any
that came from ngspice's transient fallback or from failed source stepping
(minroc.oplog), and none did in this run. The mismatch bench's and the
jitter bench's split by part are in MINROC Design Notes, section 1.9, the
drawn core's figures in section 1.10, the comparator's headroom in
section 1.2, item 4, and the bias start-up in section 1.11, item 3.

signoff/minroc_core.toml adds the rows below, on the extracted core alone,
and ended `SIGNOFF PASS` in the same run, with the drawn core clean in DRC
and LVS and the missing via from the MIM top plates caught by LVS.

| Row | Limit | Worst | Where | Netlist | Status |
|-----|-------|-------|-------|---------|--------|
| core_comp_delay | at most 10 ns | 9.14 ns | slow_cold | extracted core | met (tt 8.11, fast_hot 7.44) |
| pm_integrator_drawn | at least 55 deg | 67.8 deg | fast_hot | extracted core, closed-loop estimate, fixed bias | met (tt 75.7, slow_cold 83.2) |
| ramp_wiring | at most 20 fF | 4.57 fF | extraction | extracted core | met |
| ramp_wiring_skew | at most 5 fF | 0.00 fF | extraction | extracted core | met |

## Release check

`signoff run --release` was last run on both configurations in the clean
clone of commit ea15ce0 after its CI run, before the supply changes of
MINROC Design Notes, section 1.12; it has not been run on the design of
the figures above. In that run signoff/minroc.toml ended
`SIGNOFF PASS` (spec 35 of 35, faults 3 of 3) and signoff/minroc_core.toml
ended `SIGNOFF PASS` (DRC, LVS, pex, spec 5 of 5, fault 1 of 1), in
27.4 minutes for both on 8 cores. Nothing stands in signoff/pending, and no
row needed an out-of-reach record.

## CI time

`bash .ci/run` of that clean clone, measured with GNU time, took
33.9 minutes of wall time and 191.4 core-minutes of CPU (11368.7 s user and
112.4 s system) on 8 cores, against targets of 40 minutes and 200
core-minutes. The CPU of each bench below was sampled once a second from
/proc by `scripts/ci_cpu.py`, which wrapped the same run and accounts for
186.5 of the 191.4 core-minutes (the flow works outside the run folders,
and processes shorter than a second are missed). signoff ran eight benches
at once, and the trim bench and ief_rejection up to three simulations of
their own.

| Bench | Runs | CPU |
|-------|------|-----|
| trim (search, nine supply and temperature points, supply split) | 3 corners | 55.0 core-min (tt 15.7, slow_cold 21.2, fast_hot 18.2) |
| startup | 3 corners | 24.0 core-min (tt 8.0, slow_cold 9.1, fast_hot 6.9) |
| ief_rejection | 3 corners | 16.5 core-min (tt 7.2 with five cases, slow_cold 4.5, fast_hot 4.7) |
| faults (three planted faults) | 3 corners each | 15.9 core-min |
| model | 3 corners | 12.1 core-min |
| trim_ends | 3 corners | 11.8 core-min |
| trim_dc | 3 corners, 30 samples | 11.3 core-min |
| mismatch | 30 samples | 10.4 core-min |
| supply (running and EN low) | 3 corners | 6.2 core-min |
| jitter (sweep, code-64 transient, .noise) | 3 corners | 6.2 core-min |
| en_fall | 3 corners | 6.2 core-min |
| bias (12 points and 90 mismatch samples) | 3 corners | 4.2 core-min |
| make sim, pytest, layout, extraction and set-up | once each | 3.5 core-min |
| loop_ref, loop_int | 3 corners | 2.8 core-min |
| minroc_core.toml (DRC, LVS, pex, core_comp, core_loop, core_wiring, fault) | 3 corners | 0.5 core-min |

The supply split adds no bench: the trim bench reads the ramp current and
the ramp voltages in the supply and temperature runs that it makes anyway,
so the split costs no run. comp_input (the comparator's input charge over
supply) has no row and is not run in CI; it takes well under a
core-minute a corner with `signoff sim`.

The machine's speed moves by a fifth or more between runs of the same work.
The first clean-clone CI run after the supply changes (commit 5f0141d) took
44.2 minutes and 279.1 core-minutes, over both targets: each
whole-oscillator run costs about 14 % more for the new devices, the machine
ran slower, and the runs at -40 C and 1.62 V that had not settled ran again
for 3.8 us. The trim bench now runs only the codes that bracket the
seven-step search's code (two to four runs instead of seven), and an
unsettled run runs again for six periods more (MINROC Design Notes,
section 1.8, item 8). On a 2-core machine this run needs about 100 minutes
of wall time, since the CPU is what counts there; that has not been run.

The clean-clone CI run of commit 9a6d6b5, whose only change to a bench is
loop_int's gmin (MINROC Design Notes, section 1.12, item 10), ended
`SIGNOFF PASS` on both configurations but took 44.1 minutes and
259.6 core-minutes (15434.6 s user and 138.5 s system), over both
targets. It made the same runs as the run of f685426: the same trim
search runs, the same reruns (trim, trim_ends and the model bench at
slow_cold, -40 C, 1.62 V), and ief_rejection's five runs at tt took
611.5 s of CPU by the bench's own count, against 443.4 s in the run of
5f0141d. On this machine the same work has taken 191.4 to 259.6
core-minutes, so the margin under 200 core-minutes is not held; the
target stands in signoff/pending as `ci:time`.

The clean-clone CI run of commit dd0083d, which changes documents and
bench comments alone, ended `SIGNOFF PASS` on both configurations
(signoff/minroc.toml spec 39 of 39 and faults 3 of 3; signoff/minroc_core.toml
DRC, LVS, pex, spec 5 of 5 and fault 1 of 1) and exited 0, but took
98.3 minutes and 539.5 core-minutes (32165.6 s user and 205.4 s system),
far over both targets. Its recorded values equal those of the run of
f685426 in doc/data, but for pm_integrator, which moved by under
0.05 degrees with loop_int's gmin. It made the same reruns (trim,
trim_ends and the model bench at slow_cold, -40 C, 1.62 V), and
ief_rejection's five runs at tt took 1204.7 s of CPU by the bench's own
count, against 611.5 s in the run of 9a6d6b5, so this machine ran about
twice as slow for the same work. At that speed a 2-core machine would
need some 270 minutes, over CI's 120.

## Tools

The project needs these tools, all present on the build machine:

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list |
| ngspice 45 | every simulation |
| sky130A in `$PDK_ROOT` | device models (libs.tech/combined) |
| Python 3 with numpy, pytest, matplotlib, klayout | measurements, post-processing, tests, plots, the core layout |
| Magic, Netgen, KLayout | DRC, LVS and extraction of the drawn core (run by `signoff`) |
| Icarus Verilog 13 | the counter's self-checking testbench and reset test |
| OpenROAD and its flow scripts in `$FLOW_HOME`, Yosys | the counter from RTL to a routed sky130hd block, timed at slow and fast corners |

## Use

Two commands do all the set-up and the main work on a fresh machine:

```
make sim      # whole oscillator at tt from EN rising, trimmed; prints its frequency, writes build/sim/minroc_sim.png
make check    # pytest, then `signoff run` on every configuration in signoff/
```

`make sim` runs 8 us of the whole oscillator at tt, 27 C and 1.80 V with EN
rising at 0.5 us, at trim code 64, the code that the trim bench found at tt
in the clean-clone CI run of commit f685426, with the core as drawn: it
first has signoff extract the core's layout (`signoff extract
signoff/minroc_core.toml minroc_core`, which also matches it against the
schematic) and simulates that netlist in place of the core's schematic. It
printed `code 64: 9.9946 MHz over the last 16 periods (extracted core
build/extracted/minroc_core.spice)` in that run, after about 3 minutes of
one core. It needs `PDK_ROOT` to name the folder that holds sky130A. The
make targets and scripts that read the kit take it from `PDK_ROOT` alone
and stop with a message where it is unset.
`.ci/run` runs `make sim` and then `make check`. While designing, one bench
at one corner is run with `signoff sim signoff/minroc.toml BENCH --corner
tt`.

The datasheet's tables, curves and their data in doc/data are written from
a finished sign-off run by `make datasheet BUILD=path/build/signoff
RUN='clean-clone CI run of commit 1234567'`, which runs
`scripts/datasheet_data.py`, `scripts/area.py`, `scripts/datasheet_plots.py`
and `scripts/datasheet_tables.py` in turn. It must run before a later
`signoff run` empties that build folder. Raw files and waveforms stay in the
build folder, and only the reduced CSV files are committed.

## Crossing corners

CI's slow and fast corners move process, supply, temperature and passives
together. `make crossings` runs each block's shortest bench once, outside CI,
at the four corners below, which pull them apart. Its configurations are
crossings/minroc.toml and crossings/minroc_core.toml, so CI never reads them.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|--------|---------|--------|-------------|--------------------------|
| xss_cold | ss | 1.62 V | -40 C | typical |
| xff_hot_low | ff | 1.62 V | 85 C | low |
| xss_passive_low | ss | 1.80 V | 27 C | low |
| xff_passive_high | ff | 1.80 V | 27 C | high |

The benches are bias, opamp, comp, loop_ref, loop_int, core_loop, trim_dc
cut to codes 0, 64 and 127 (by `crossings/cut_trim_dc.py`), trim_ends, the
trim bench, and one whole-oscillator run at a single trim code
(`benches/trim.py --code N`). The whole-oscillator benches simulate the
extracted core, as signoff/minroc.toml does. The single-code run holds the
code found at tt (64 by default, set with `make crossings CODE=N`), so at an
ss or ff corner it shows the part before its own trim. It has no row and
prints the frequency and its deviation from 10.0 MHz.

freq_pvt is judged by the trim bench itself, with its seven-step search at
27 C and 1.80 V and its nine points over supply and temperature. Because the
bench sets its own temperatures and supplies, only a corner's process and
passives reach it, so the search at xff_hot_low repeats fast_hot's. It runs
at all four corners so that each has its own freq_pvt and comp_margin.
core_loop runs on the extracted core when it matches its schematic, and
otherwise on the schematic, with the LVS failure listed. `make crossings
CORE=schematic` asks for the schematic outright. The other benches run two
at a time, and then the four trim searches two at a time, because each
starts three simulations of its own.

The last run (`make crossings` of commit c2e7198, after the supply changes
of MINROC Design Notes, section 1.12, on the extracted core) made 40 runs in
34.0 minutes of wall time and 113.5 core-minutes of CPU on 8 cores. 39 met
every row; loop_int at xss_cold gave no pm_integrator, because five of its
operating points came from ngspice's transient fallback, which the bench
refuses, so the target failed. loop_int now sets gmin to 1e-13 S, and
`signoff sim` of it then met pm_integrator at all four crossing corners
(69.4 deg worst, xss_passive_low) and at the three CI corners; the whole
target has not been run again. freq_pvt was 0.592, 0.581, 0.243 and
0.279 % at xss_cold, xff_hot_low, xss_passive_low and xff_passive_high
(codes 67, 13, 19 and 107), supply_sens 0.081, 0.122, 0.055 and
0.121 %/V, and start_ratio at least 7.87 (xff_passive_high, -40 C,
1.98 V). MINROC Design Notes, sections 1.11 and 1.12, list the runs.

Each run's log is kept in build/crossings/logs, and the table of every
figure and signoff's row lines in build/crossings/table.txt. The target
fails after all runs if any run failed, printed no figure, left a figure
unmeasured or missed a row, or if the drawn core failed LVS.

## Open items

Every row of the specification that is not met yet, and every part that is not
built yet, stands in [signoff/pending](signoff/pending), which CI prints. Every
row of both configurations is met at every CI corner, so the list holds no
signoff row. It holds one of the project's own: `ci:time`, CI's CPU and wall
time, which the run of commit 9a6d6b5 exceeded (section CI time above).
