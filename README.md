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
| minroc_bias | cells/minroc_bias.spice | weak-inversion beta multiplier, start-up, bias sinks, PTAT sink I_P, ready delay |
| minroc_opamp | cells/minroc_opamp.spice | two-stage Miller op-amp, pfet_01v8_lvt pair, Miller capacitor and zero resistor as instance parameters |
| minroc_iref | cells/minroc_iref.spice | reference op-amp (12.8 pF Miller), degenerated and cascoded M0 and 1:1 ramp source, 30 kHz gate filter of the ramp source from rdy, R_P, 2 pF V_REF filter |
| minroc_trim | cells/minroc_trim.spice | 128-tap geometric string (0.54 % a step), 7-level sense tree, 3-level force tree (generated) |
| minroc_runit | cells/minroc_runit.spice | unit resistor whose make-up every string, R_P and bias resistor share |
| minroc_ramp | cells/minroc_ramp.spice | two 0.985 pF MIM ramps, NMOS steering and discharge |
| minroc_core | cells/minroc_core.spice | integrator (op-amp, 0.5 pF Cint, reset switch), two 0.25 pF sampling capacitors with bottom-plate switches and dummies, two comparators |
| minroc_comp | cells/minroc_comp.spice | two-stage continuous-time comparator, 1/0.35 um pfet_01v8_lvt input pair |
| minroc_logic | cells/minroc_logic.spice | SR latch, seven-unit phase delay line, break-before-make steering, glitch-free CLK gate, CLK buffer |
| minroc | cells/minroc.spice | top level, with estimated wire loads on the nets outside the core |
| minroc_core layout | layout/minroc_core.py | drawn core: side 2 the mirror image of side 1 (sampling capacitor, switches, comparator, ramp pin), common-centroid op-amp pair with dummies, 126.0 by 99.5 um |
| minroc_counter | rtl/minroc_counter.sv | GATE synchroniser, 16-bit cycle counter, serial shifter with a start bit (SystemVerilog, sky130hd) |

## Results

The figures below come from the clean-clone CI run of commit 08aa097
(`bash .ci/run` with an empty HOME, 2026-12-25, 8 cores). Both
configurations ended `SIGNOFF PASS`: signoff/minroc.toml with every row met
and all three planted faults caught, and signoff/minroc_core.toml with the
drawn core clean in DRC and LVS, its two rows met and its layout fault
caught. The whole-oscillator figures are from the schematic netlists with
estimated wire loads. The core is drawn and extracted, but the
whole-oscillator benches still simulate its schematic, because the
extracted core lowers the fastest code's frequency at slow_cold under
trim_reach_high (MINROC Design Notes, section 1.6). The specification holds
freq_pvt to the extracted core, so that item stays open in signoff/pending
although signoff passes the row on the schematic. model_match compares the
real-number model with the schematic transistors. Worst is the worst over
the corners tt, slow_cold and fast_hot, or over 30 fixed-seed mismatch
samples at tt.

| Row | Limit | Worst | Where | Netlist | Status |
|-----|-------|-------|-------|---------|--------|
| freq_trimmed_27c | at most 0.5 % | 0.202 % (code 65) | tt | schematic | met |
| freq_pvt | at most 2.5 % | 0.567 % | slow_cold | schematic | met on the schematic; open on the extracted core (tt 0.353, fast_hot 0.416) |
| trim_reach_low | at most 9.4 MHz | 9.194 MHz | fast_hot | schematic | met |
| trim_reach_high | at least 10.6 MHz | 10.725 MHz | slow_cold | schematic | met, small margin |
| trim_span_down | at least 20 % | 28.9 % | slow_cold | schematic | met |
| trim_span_up | at least 25 % | 39.8 % | slow_cold | schematic | met |
| trim_step | at most 0.6 % | 0.55 % | fast_hot | schematic | met |
| trim_monotonic | 0 steps | 0 | all | schematic | met |
| trim_step_mismatch | at most 0.6 % | 0.573 % | 30 samples | schematic | met |
| trim_monotonic_mismatch | 0 steps | 0 | 30 samples | schematic | met |
| mismatch_sigma | sigma at most 1.5 % | 0.846 % | 30 samples | schematic | met (0.796 % over 300 samples with `signoff sim`) |
| pm_reference | at least 55 deg | 70.1 deg | fast_hot | schematic | met, in both rdy states (tt 74.1, slow_cold 72.4) |
| pm_integrator | at least 55 deg | 71.7 deg | fast_hot | schematic | met |
| pm_integrator_drawn | at least 55 deg | 66.6 deg | fast_hot | extracted core | met (tt 74.9, slow_cold 82.5 deg) |
| settle | at most 20 us | 8.62 us | slow_cold | schematic | met (tt 5.11, fast_hot 3.31) |
| limit_cycle | at most 0.1 % | 0.0132 % | tt | schematic | met (slow_cold 0.00639, fast_hot 0.011) |
| glitch_free | at least 20 ns | 38.1 ns | fast_hot | schematic | met (tt 50, slow_cold 64.9) |
| idd | at most 350 uA | 182 uA | tt | schematic | met |
| model_match | at most 1 % | 0.495 % | slow_cold | model against schematic | met (tt 0.333, fast_hot 0.356) |
| test_count | at most 1 count | 0.953 | tt | model | met |
| counter_bench | 0 failed checks | 0 | tt | model | met |
| counter_reset | 0 unknown outputs | 0 | tt | Icarus, RTL | met |
| flow_setup | at least 0 ns | 21.3 ns | slow, routed | routed counter | met |
| flow_hold | at least 0 ns | 0.171 ns | fast, routed | routed counter | met |
| flow_violations | 0 | 0 | routed | routed counter | met |
| freq_temp_stretch (stretch) | at most 1 % | 0.458 % | slow_cold | schematic | met (tt 0.225, fast_hot 0.364) |
| jitter_stretch (stretch) | at most 200 ppm | 164.8 ppm | tt | schematic | met, estimate from .noise (slow_cold 164.2, fast_hot 160.2) |

The trim search codes were 65 at tt, 114 at slow_cold and 15 at fast_hot.
The planted faults were each caught in the same run: the reference Miller
capacitor at one tenth by pm_reference, Cs1's summing-node switch on Cs2's
phase by model_match, the counter restarting at 0 by the counter bench, and
the missing via from the MIM top plates by LVS in signoff/minroc_core.toml.
That configuration's own row, the worse comparator delay on the extracted
core, was 9.45 ns at slow_cold against 10 ns.

The mismatch bench prints the part of each sample's untrimmed shift that
comes from the mirror, the string with R_P, the PTAT sink, the reference
op-amp's offset, the ramp capacitors and the integrator's offset, and the
jitter bench prints the charging-current noise of each device group. Both
tables are in MINROC Design Notes, section 1.9.

## CI time

`bash .ci/run` of that clean clone, measured with GNU time, took
29.3 minutes of wall time and 168.6 core-minutes of CPU (10025.6 s user and
90.2 s system) on 8 cores, against targets of 40 minutes and 200
core-minutes. The steps before signoff (set-up, `make sim`, pytest) took
about 3.5 minutes, the spec check of signoff/minroc.toml 19.7 minutes, its
faults 5.6 minutes, and signoff/minroc_core.toml under half a minute. The CPU of each bench below
was sampled once a second from /proc by `scripts/ci_cpu.py`, which wrapped
the same run and accounts for 164.7 of the 168.6 core-minutes (the flow
works outside the run folders, and processes shorter than a second are
missed). signoff ran eight benches at once and each trim bench up to three
simulations of its own.

| Bench | Runs | CPU |
|-------|------|-----|
| trim | 3 corners | 73.9 core-min (tt 25.6, slow_cold 26.4, fast_hot 22.0) |
| startup | 3 corners | 25.5 core-min (tt 8.6, slow_cold 9.4, fast_hot 7.5) |
| trim_dc | 3 corners, 30 samples | 18.0 core-min |
| faults (three planted faults) | 3 corners each | 12.0 core-min |
| model | 3 corners | 11.7 core-min |
| trim_ends | 3 corners | 8.7 core-min |
| mismatch | 30 samples | 5.0 core-min |
| make sim, pytest, layout and set-up | once each | 4.1 core-min |
| supply | tt | 3.4 core-min |
| loop_ref, loop_int, jitter, flow, counter | 3 corners, or once | 1.9 core-min sampled, without the flow |
| minroc_core.toml (DRC, LVS, pex, core_comp, core_loop, fault) | 3 corners | 0.6 core-min |

A second clean-clone run, of commit 73a1e02 (the same benches, with this
document, the other documents and a test file of the trim_dc post step
added), ended `SIGNOFF PASS` on both configurations with the same figures
in 27.2 minutes and 150.7 core-minutes (8964.2 s user, 80.1 s system); a
`make sim` of the working tree ran beside it for about 3 minutes.

The run before commit 08aa097, of commit 08ce87d (trim bench with ten periods after
ready and four simulations at once), also ended `SIGNOFF PASS` on both
configurations but took 40.9 minutes and 228.1 core-minutes, over both
targets. A trim-bench deck of 1.3 us at tt took 90 to 110 s of CPU in
repeated single runs on this machine on the same day, where the 57 to 68 s
a simulated microsecond of MINROC Design Notes, section 1.8, give 74 to
88 s, so the machine's speed moves by a fifth or more between runs. On a
2-core machine the work of the last run needs about 85 minutes of wall
time, since the CPU is what counts there; that has not been run.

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
rising at 0.5 us, at trim code 65, the code that the trim bench found at tt
in the clean-clone CI run of commit 08aa097. It printed
`code 65: 10.0205 MHz over the last 16 periods` in that run, after about
3 minutes of one core. It needs `PDK_ROOT` to name the folder that holds
sky130A. `.ci/run` runs `make sim` and then `make check`. While designing,
one bench at one corner is run with
`signoff sim signoff/minroc.toml BENCH --corner tt`.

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
passives reach it. It runs at xss_cold, xss_passive_low and
xff_passive_high, and not at xff_hot_low, whose process and passives are
those of fast_hot. core_loop runs on the extracted core when it matches its
schematic, and otherwise on the schematic, with the LVS failure listed.
`make crossings CORE=schematic` asks for the schematic outright. The other
benches run two at a time, and then the three trim searches run one after
another, because each starts three simulations of its own. The whole target
took 50.8 minutes of wall time and 81.2 core-minutes of CPU on 8 cores, of
which the three trim searches took 40 minutes.

In that run every row was met except freq_pvt at xff_passive_high, where the
trim search's point at -40 C and 1.98 V gave no frequency because ready never
rose: the start-up detector of minroc_bias sinks no more than its pull-up
there, so the start-up kick stays on and holds the ready ramp at ground. The
row ready_held (ready stays high until EN falls, at -40 and 85 C and 1.62 and
1.98 V) now stands in both configurations and holds at CI's corners. Two
mends fixed the case but made ngspice's DC operating points at slow_cold
fall back to a transient, so the case stands open in signoff/pending. MINROC
Design Notes, section 1.11, lists every figure of the run and both attempts.

Each run's log is kept in build/crossings/logs, and the table of every
figure and signoff's row lines in build/crossings/table.txt. The target
fails after all runs if any run failed, printed no figure, left a figure
unmeasured or missed a row, or if the drawn core failed LVS.

## Open items

Every row of the specification that is not met yet, and every part that is not
built yet, stands in [signoff/pending](signoff/pending), which CI prints. It
holds one item of the project's own: the extracted core is not yet in the
whole-oscillator benches, so freq_pvt is met on the schematic only. signoff
does not judge such a key, so the `SIGNOFF PASS` above does not cover it, and
no release is cut while it stands.
