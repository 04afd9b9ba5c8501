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
| minroc_iref | cells/minroc_iref.spice | reference op-amp (12.8 pF Miller), cascoded M0 and 1:1 ramp source, R_P, 2 pF V_REF filter |
| minroc_trim | cells/minroc_trim.spice | 128-tap geometric string (0.54 % a step), 7-level sense tree, 3-level force tree (generated) |
| minroc_runit | cells/minroc_runit.spice | unit resistor whose make-up every string, R_P and bias resistor share |
| minroc_ramp | cells/minroc_ramp.spice | two 0.944 pF MIM ramps, NMOS steering and discharge |
| minroc_core | cells/minroc_core.spice | integrator (op-amp, 0.5 pF Cint, reset switch), two 0.25 pF sampling capacitors with bottom-plate switches and dummies, two comparators |
| minroc_comp | cells/minroc_comp.spice | two-stage continuous-time comparator, pfet_01v8_lvt input |
| minroc_logic | cells/minroc_logic.spice | SR latch, seven-unit phase delay line, break-before-make steering, glitch-free CLK gate, CLK buffer |
| minroc | cells/minroc.spice | top level with estimated wire loads |
| minroc_core layout | layout/minroc_core.py | drawn core: common-centroid op-amp pair with dummies, comparators mirrored about one axis, 15,571 um2 |
| minroc_counter | rtl/minroc_counter.sv | GATE synchroniser, 16-bit cycle counter, serial shifter with a start bit (SystemVerilog, sky130hd) |

## Results

The figures below come from the clean-clone CI run of commit 8ba98df
(`bash .ci/run`, 2026-12-24, 91 minutes on 8 cores), except the trim_dc rows.
Every figure is from the schematic netlists with estimated wire loads; no
block is drawn yet, so no figure comes from an extracted layout, and none from
the model, which is not built yet. Worst is the worst over the corners tt,
slow_cold and fast_hot, or over 30 fixed-seed mismatch samples at tt.

That run ended `SIGNOFF FAIL`: its trim_dc deck had a 50 ns step limit, and at
fast_hot and in 16 of the 30 mismatch samples code 3 was still moving at the
end of its hold, so those runs gave no figures (MINROC Design Notes,
section 1.5, item 10). Every other row was met or pending. The limit was taken
out again in commit ce0bf8d, whose trim_dc deck is the one that the CI run of
commit f2fc4ab used; the trim_dc rows below are from that earlier run (the
bias cell has changed since only in its ready-delay source). The clean-clone CI
run of ce0bf8d then ended `SIGNOFF OPEN` after 97 minutes on 8 cores, with
every row met or pending; its trim_dc figures match those below to the
printed digits (largest step 0.552 % at fast_hot, 0.583 % over the mismatch
samples).

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| freq_trimmed_27c | at most 0.5 % | 0.267 % (code 65) | tt | met |
| freq_pvt | at most 2.5 % | 0.495 % | slow_cold | met on the schematic; the extracted core is not drawn yet |
| trim_reach_low | at most 9.4 MHz | 9.20 MHz | fast_hot | met |
| trim_reach_high | at least 10.6 MHz | 10.74 MHz | slow_cold | met |
| trim_span_down | at least 20 % | 28.9 % | slow_cold | met (run of f2fc4ab) |
| trim_span_up | at least 25 % | 39.9 % | slow_cold | met (run of f2fc4ab) |
| trim_step | at most 0.6 % | 0.552 % | fast_hot | met (run of f2fc4ab) |
| trim_monotonic | 0 steps | 0 | all | met (run of f2fc4ab) |
| trim_step_mismatch | at most 0.6 % | 0.583 % | 30 samples | met (run of f2fc4ab) |
| trim_monotonic_mismatch | 0 steps | 0 | 30 samples | met (run of f2fc4ab) |
| mismatch_sigma | sigma at most 1.5 % | 1.43 % | 30 samples | met, small margin |
| pm_reference | at least 55 deg | 68.3 deg | fast_hot | met |
| pm_integrator | at least 55 deg | 62.1 deg | fast_hot | met |
| settle | at most 20 us | 8.62 us | slow_cold | met (tt 5.11 us, fast_hot 3.31 us) |
| limit_cycle | at most 0.1 % | 0.0107 % | fast_hot | met (tt 0.0068 %, slow_cold 0.0037 %) |
| glitch_free | at least 20 ns | 38.1 ns | fast_hot | met (tt 50.0 ns, slow_cold 64.8 ns) |
| idd | at most 350 uA | 181 uA | tt | met |
| model_match, test_count, counter and flow rows | | | | pending, parts not built |
| freq_temp_stretch (stretch) | at most 1 % | 0.38 % | slow_cold | met |
| jitter_stretch (stretch) | at most 200 ppm | 497 ppm | slow_cold | missed, estimate from .noise |

The trim search codes were 65 at tt, 114 at slow_cold and 15 at fast_hot.
The planted fault (reference Miller capacitor one tenth the size) was caught
by pm_reference in the same run.

The wall time of each bench in the run of 8ba98df, with all benches sharing
8 cores (signoff runs eight at once, and each trim bench three simulations of
its own):

| Bench | Runs | Wall time |
|-------|------|-----------|
| startup | 3 | 65 min (tt 55, slow_cold 47, fast_hot 65); started 22 min into the run |
| trim | 3 | 57 min |
| trim_ends | 3 | 23 min |
| trim_dc | 33 | 22 min (with the 50 ns step limit since taken out) |
| supply | 1 | 9 min |
| mismatch | 30 | 2 min |
| loop_ref, loop_int, jitter | 3 each | 1 min or less |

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

`make check` is what `.ci/run` calls; it took 91 minutes on 8 cores in the run above, against the 30 it should take. While
designing, one bench at one corner is run with
`signoff sim signoff/minroc.toml BENCH --corner tt`.

## Open items

Every row of the specification that is not met yet, and every part that is not
built yet, stands in [signoff/pending](signoff/pending), which CI prints. Until
that list is empty the verdict is at best `SIGNOFF OPEN`.
