=================
MINROC Datasheet
=================

1 Description
=============

MINROC is a trimmed 10 MHz RC relaxation oscillator for SKY130 (sky130A,
1.8 V devices). It is the system clock of a low-power radio transceiver, so
the crystal can stay off until a link is needed. One trim at 27 C sets the
frequency, and integrated-error feedback holds every ramp's peak on the
reference, so the comparator and latch delay and the comparator offset drop
out of the period.

Two MIM ramp capacitors are charged in turn by one current. A comparator ends
each ramp against the threshold V_TH, and an SR latch swaps the ramps; the
latch output is the clock. The peak of every ramp is held on a 0.25 pF
sampling capacitor and dumped into an op-amp integrator whose output is V_TH,
so in steady state the two peaks average exactly to V_REF.

The period follows from the ramp charge::

    T   = (C_1 + C_2) V_REF / I
    I   = (V_REF + I_P R_P) / R_below(code)
    f   = 1 / T

I_P is a PTAT current from the bias cell, and R_P and the bias resistor share
one resistor make-up, so I_P R_P is proportional to absolute temperature and
cancels the positive temperature coefficient of the string.

An op-amp holds the sensed tap of the string at V_REF by driving M0, and
the ramp source copies M0's current 1:1. Both carry 16.7 kOhm of source
degeneration, which divides their mismatch and noise, and once rdy has
risen the ramp source's gate reaches the op-amp through a 30 kHz RC filter,
which keeps the op-amp's, M0's and the bias cell's noise out of the ramps.
The period jitter is estimated from .noise of the charging current, since
ngspice has no periodic noise analysis and its devices are silent in a
transient. The estimate is given in section 4 and its spectrum in
section 5.

2 Pins
======

The pins of the top cell minroc are listed below. Digital pins are 1.8 V
CMOS.

.. list-table:: Pins
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - VREF
     - input
     - 0.600 V reference from a source of up to 10 kOhm; loads only op-amp
       gates and an internal 2 pF MIM filter
   * - EN
     - input
     - enable, active high; low gives zero bias current, empty ramps and CLK
       low
   * - TRIM[6:0]
     - input
     - static trim code, 0 slowest, 127 fastest, 64 nominal
   * - TEST
     - input
     - test mode; low holds the counter in reset
   * - GATE
     - input
     - the tester's count window, asynchronous to CLK
   * - CLK
     - output
     - clock, drives 100 fF
   * - SDO
     - output
     - serial count in test mode, drives 100 fF; the test counter is
       delivered as RTL for the digital top, and the transistor-level top
       holds SDO low

3 Operating conditions
======================

MINROC is specified and simulated under the conditions below. Every figure
of this datasheet comes from benches that feed VREF, EN, TRIM, TEST and
GATE through the source impedances listed, with 1 ns edges, and load CLK
and SDO with 100 fF.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 34 22 44

   * - Condition
     - Range
     - Notes
   * - supply VDD
     - 1.62 to 1.98 V
     - 1.80 V nominal
   * - temperature
     - -40 to 85 C
     - trimmed at 27 C
   * - VREF
     - 0.600 V
     - from a source of 10 kOhm
   * - EN, TRIM[6:0], TEST, GATE
     - 0 or VDD
     - each through 1 kOhm
   * - CLK load
     - 100 fF
     -
   * - SDO load
     - 100 fF
     -
   * - process corners
     - tt, slow_cold, fast_hot
     - tt at 27 C and 1.80 V, slow_cold ss with high resistors and
       capacitors at -40 C and 1.62 V, fast_hot ff with low resistors and
       capacitors at 85 C and 1.98 V

4 Electrical characteristics
============================

.. generated: run

The tables and curves of this datasheet come from the clean-clone CI run of commit f685426.

.. end generated: run

The tables of this section are written by `scripts/datasheet_tables.py`
from the values that signoff recorded in that run (spec/values.csv of
signoff/minroc.toml and signoff/minroc_core.toml) and from the figures that
the benches printed. Each figure is the worst at its corner, over the
supplies, temperatures or mismatch samples that the row names. The column
Netlist gives what was simulated. "extracted core" is the whole oscillator,
or the block under test, with the integrator and comparator core as drawn
and extracted by Magic and every other block as its schematic with
estimated wire loads. A dash marks a corner at which the row is not run,
because it is set at tt alone.

4.1 Specification
-----------------

The table below holds every row of the specification, with its limit.
The integrator's loop gain is the schematic row pm_integrator, opened at
the op-amp output by double injection; pm_integrator_drawn is the estimate
that its description names.

.. generated: characteristics

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 12 34 12 8 8 8 6 12

   * - Row
     - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Netlist
   * - ``freq_trimmed_27c``
     - \|f - 10.0 MHz\| / 10.0 MHz at the code found by the seven-step binary search at 27 C and 1.80 V
     - at most 0.5 %
     - 0.023
     - -
     - -
     - %
     - extracted core
   * - ``freq_pvt``
     - worst \|f - 10.0 MHz\| / 10.0 MHz over 1.62 to 1.98 V and -40 to 85 C, holding the code found at 27 C
     - at most 2.5 %
     - 0.3908
     - 0.5074
     - 0.5806
     - %
     - extracted core
   * - ``trim_reach_low``
     - transient frequency at the slowest code, which must lie 6 % under 10.0 MHz
     - at most 9.4 MHz
     - 7.081
     - 5.447
     - 9.262
     - MHz
     - extracted core
   * - ``trim_reach_high``
     - transient frequency at the fastest code, which must lie 6 % over 10.0 MHz
     - at least 10.6 MHz
     - 14.04
     - 10.71
     - 18.52
     - MHz
     - extracted core
   * - ``trim_span_down``
     - 1 - I(slowest code) / I(nominal code), from DC charging current
     - at least 20 %
     - 29.16
     - 28.92
     - 29.4
     - %
     - schematic
   * - ``trim_span_up``
     - I(fastest code) / I(nominal code) - 1, from DC charging current
     - at least 25 %
     - 40.43
     - 39.8
     - 41.11
     - %
     - schematic
   * - ``trim_step``
     - largest relative change of DC charging current between adjacent codes, over all 128 codes
     - at most 0.6 %
     - 0.5414
     - 0.5369
     - 0.5506
     - %
     - schematic
   * - ``trim_monotonic``
     - adjacent code pairs whose DC charging current does not rise with the code
     - at most 0 steps
     - 0
     - 0
     - 0
     - steps
     - schematic
   * - ``trim_step_mismatch``
     - largest step over all codes, in every mismatch sample (worst of 30 mismatch samples)
     - at most 0.6 %
     - 0.5712
     - -
     - -
     - %
     - schematic
   * - ``trim_monotonic_mismatch``
     - non-rising code steps, in every mismatch sample (worst of 30 mismatch samples)
     - at most 0 steps
     - 0
     - -
     - -
     - steps
     - schematic
   * - ``mismatch_sigma``
     - untrimmed frequency shift combined from charging current, ramp capacitance and op-amp offset of one sample (sigma of 30 mismatch samples)
     - at most 1.5 %
     - 0.8555
     - -
     - -
     - %
     - extracted core
   * - ``pm_reference``
     - phase margin of the current-reference op-amp loop
     - at least 55 deg
     - 74.13
     - 72.55
     - 69.69
     - deg
     - schematic
   * - ``pm_integrator``
     - phase margin of the integrator op-amp loop, the worse of its two switch phases
     - at least 55 deg
     - 76.1
     - 78.63
     - 71.82
     - deg
     - schematic
   * - ``settle``
     - time from enable rising until every later period lies within 0.1 % of the final period
     - at most 20 us
     - 5.91
     - 10.57
     - 3.857
     - us
     - extracted core
   * - ``limit_cycle``
     - peak-to-peak spread of the last 32 periods of the start-up run
     - at most 0.1 %
     - 0.005692
     - 0.004676
     - 0.01303
     - %
     - extracted core
   * - ``glitch_free``
     - narrowest high or low pulse on CLK from enable rising to the end of the run
     - at least 20 ns
     - 49.87
     - 64.83
     - 37.89
     - ns
     - extracted core
   * - ``idd``
     - mean supply current over settled periods of a transient, clock output loaded
     - at most 350 uA
     - 185
     - -
     - -
     - uA
     - extracted core
   * - ``model_match``
     - \|f(model) - f(transistors)\| / f(transistors), model parameters taken from block runs at the same corner
     - at most 1 %
     - 0.4112
     - 0.4477
     - 0.4581
     - %
     - model against extracted core
   * - ``test_count``
     - counter reading against the model's frequency times the 100 us window
     - at most 1 counts
     - 0.9635
     - -
     - -
     - counts
     - model and RTL
   * - ``counter_bench``
     - failed checks of the self-checking counter bench
     - at most 0 checks
     - 0
     - -
     - -
     - checks
     - model and RTL
   * - ``counter_reset``
     - outputs still unknown after reset in Icarus
     - at most 0 outputs
     - 0
     - -
     - -
     - outputs
     - model and RTL
   * - ``flow_setup``
     - worst setup slack of the routed counter at the slow and fast corners with a 5 % derate
     - at least 0 ns
     - 21.3
     - -
     - -
     - ns
     - routed counter
   * - ``flow_hold``
     - worst hold slack of the routed counter at the slow and fast corners with a 5 % derate
     - at least 0 ns
     - 0.171
     - -
     - -
     - ns
     - routed counter
   * - ``flow_violations``
     - detailed-routing violations of the routed counter
     - at most 0 markers
     - 0
     - -
     - -
     - markers
     - routed counter
   * - ``freq_temp_stretch``
     - worst \|f - 10.0 MHz\| / 10.0 MHz over -40 to 85 C at 1.80 V, holding the code found at 27 C (stretch row, gates nothing)
     - at most 1 %
     - 0.3908
     - 0.5074
     - 0.5668
     - %
     - extracted core
   * - ``jitter_stretch``
     - period jitter estimated from .noise of the charging current with the charging-current jitter expression (stretch row, gates nothing)
     - at most 200 ppm rms
     - 163.8
     - 133.8
     - 194.5
     - ppm rms
     - schematic
   * - ``pm_integrator_drawn``
     - integrator loop phase margin on the extracted core, the worse of its two switch phases, estimated from the closed-loop response to V_REF with a fixed 15 uA bias, which reads above a double-injection loop gain
     - at least 55 deg
     - 75.69
     - 83.21
     - 67.83
     - deg
     - extracted core

.. end generated: characteristics

4.2 Supply current and timing
-----------------------------

The supply current, the wake-up times and the supply sensitivity at each
corner are given below. The running current and the current with EN low
come from the supply bench, a transient of the whole oscillator at code 64
in which every block takes its supply through its own ammeter. The EN-low
figure is the mean over the last microsecond of a run with EN held low from
the start. The times come from the startup bench, a transient from EN
rising at code 64. The supply sensitivity is the change
of the trimmed frequency from 1.62 to 1.98 V, over the frequency at
1.80 V, in the trim bench's transients. Its parts are the logarithmic
changes of the mean ramp current and of the ramp node's capacitance (charge
over voltage from 0.20 to 0.45 V), and the switching charge is the rest.
The temperature slope and curvature are those of the parabola through the
trimmed frequency at -40, 27 and 85 C and 1.80 V.

.. generated: corners

.. list-table:: Supply current and timing at each corner
   :header-rows: 1
   :widths: 55 15 15 15

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - supply current, running at code 64 (uA)
     - 185.0
     - 130.7
     - 253.8
   * - frequency at code 64 (MHz)
     - 9.998
     - 7.664
     - 13.121
   * - supply current with EN low (nA)
     - 12
     - 0.35
     - 2369
   * - EN rising to ready (us)
     - 5.53
     - 10.07
     - 3.57
   * - EN rising to the first CLK rising edge (us)
     - 5.60
     - 10.16
     - 3.62
   * - EN rising to settled within 0.1 % (us)
     - 5.91
     - 10.57
     - 3.86
   * - CLK duty cycle (%)
     - 50.1
     - 49.7
     - 50.3
   * - supply sensitivity of the trimmed frequency at 27 C (%/V)
     - +0.024
     - -0.001
     - -0.057
   * - supply sensitivity, largest magnitude from -40 to 85 C (%/V)
     - +0.049
     - -0.049
     - -0.122
   * - part of the supply sensitivity carried by the ramp current at 27 C (%/V)
     - +0.046
     - -0.041
     - +0.045
   * - part carried by the ramp node's capacitance at 27 C (%/V)
     - -0.015
     - -0.019
     - -0.021
   * - part carried by the switching charge at 27 C (%/V)
     - -0.006
     - +0.059
     - -0.081
   * - temperature slope of the trimmed frequency at 27 C, 1.80 V (ppm/K)
     - -29.2
     - -42.8
     - -31.2
   * - temperature curvature of the trimmed frequency, 1.80 V (ppm/K2)
     - -0.590
     - -0.577
     - -0.599

.. end generated: corners

The supply current is split by block below, running at tt and with EN low
at fast_hot, where the sleep current is highest. With EN low every block is
off, so the current is the leakage of the 1.8 V devices. It rises steeply
with temperature and in the fast process, and at fast_hot about half of it
flows in the logic. The running current at slow_cold and fast_hot is that
at code 64, so it belongs to the untrimmed frequency in the table above.

.. generated: supply

.. list-table:: Supply current by block
   :header-rows: 1
   :widths: 46 18 14 22

   * - Block
     - Running at tt (uA)
     - Share (%)
     - EN low at fast_hot (nA)
   * - bias cell and start-up
     - 5.94
     - 3.2
     - 150.4
   * - current reference, ramp source and VREF filter
     - 55.21
     - 29.8
     - 371.9
   * - trim string and its switches
     - 0.00
     - 0.0
     - 258.2
   * - integrator and comparators
     - 111.57
     - 60.3
     - 489.1
   * - latch, switch phases and CLK driver
     - 11.88
     - 6.4
     - 988.6
   * - ramp dummies' inverters, SDO driver gate, top level
     - 0.41
     - 0.2
     - 110.6
   * - total, from the supply source
     - 185.00
     - 100
     - 2368.8

.. end generated: supply

4.3 Design rows
---------------

The rows below are the design's own margins, held in CI beside the
specification's. They guard the start-up, the comparator's headroom, the
restart after EN falls, the rejection of comparator delay by the
integrated-error feedback, the supply sensitivity of the trimmed frequency
and its three parts, and the drawn core.

.. generated: design rows

.. list-table:: Design rows
   :header-rows: 1
   :widths: 12 34 12 8 8 8 6 12

   * - Row
     - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Netlist
   * - ``ief_rejection``
     - frequency shift at code 64 when both comparators' bias current is halved or doubled at the bias outputs, the larger of the two
     - at most 0.05 %
     - 0.0211
     - 0.0208
     - 0.02
     - %
     - extracted core
   * - ``idd_off``
     - mean supply current over the last microsecond of a 2 us run with EN held low from the operating point
     - at most 3000 nA
     - 12.04
     - 0.3497
     - 2369
     - nA
     - extracted core
   * - ``comp_margin``
     - \|V_DS\| - \|V_DSAT\| of the thinnest comparator input-pair or tail device, on a bench copy of the comparator at the settled V_TH and bias current, worst of the nine trimmed supply and temperature points
     - at least 50 mV
     - 179.7
     - 242.3
     - 98.8
     - mV
     - extracted core
   * - ``supply_sens``
     - \|f(1.98 V) - f(1.62 V)\| / f(1.80 V) / 0.36 V at the code found at 27 C, largest over -40, 27 and 85 C
     - at most 0.3 %/V
     - 0.0488
     - 0.0494
     - 0.1216
     - %/V
     - extracted core
   * - ``supply_current``
     - part of supply_sens carried by the mean ramp current, ln(I(1.98 V) / I(1.62 V)) / 0.36 V, largest over temperature
     - at most 0.1 %/V
     - 0.0662
     - 0.0589
     - 0.0709
     - %/V
     - extracted core
   * - ``supply_capacitance``
     - part carried by the ramp node's capacitance, charge over voltage from 0.20 to 0.45 V of each ramp, largest over temperature
     - at most 0.05 %/V
     - 0.0207
     - 0.0215
     - 0.0219
     - %/V
     - extracted core
   * - ``supply_switching``
     - part left to the switching events on the ramps (start, end, sample and dump), supply_sens less the other two, largest over temperature
     - at most 0.15 %/V
     - 0.0339
     - 0.0861
     - 0.1116
     - %/V
     - extracted core
   * - ``ready_held``
     - EN falling to ready falling; negative where ready fell while EN was still high (worst over -40 and 85 C, 1.62 and 1.98 V)
     - at least 0 ns
     - 0.6188
     - 0.73
     - 0.5429
     - ns
     - schematic
   * - ``start_ratio``
     - current the start-up detector can sink over what its pull-up gives, in the running state (worst over -40 and 85 C, 1.62 and 1.98 V)
     - at least 3 x
     - 9.789
     - 9.104
     - 10.48
     - x
     - schematic
   * - ``ready_held_mismatch``
     - ready_held over 30 fixed-seed mismatch samples at -40 C and 1.98 V (at -40 C, 1.98 V, worst of 30 mismatch samples)
     - at least 0 ns
     - 0.6167
     - 0.7054
     - 0.5571
     - ns
     - schematic
   * - ``start_ratio_mismatch``
     - start_ratio over 30 fixed-seed mismatch samples at -40 C and 1.98 V (at -40 C, 1.98 V, worst of 30 mismatch samples)
     - at least 3 x
     - 9.54
     - 8.866
     - 10.22
     - x
     - schematic
   * - ``en_fall_first_pulse``
     - narrowest high or low CLK pulse from a period before EN's first fall until EN rises again
     - at least 20 ns
     - 49.9
     - 64.92
     - 37.9
     - ns
     - extracted core
   * - ``en_fall_second_pulse``
     - narrowest high or low CLK pulse from a period before EN's second fall to the end of the run
     - at least 20 ns
     - 50.39
     - 65.2
     - 37.92
     - ns
     - extracted core
   * - ``restart_pulse``
     - narrowest high or low CLK pulse between EN rising again, with the bias restarting from off, and EN's second fall
     - at least 20 ns
     - 50.39
     - 66.42
     - 37.92
     - ns
     - extracted core
   * - ``restart_ready_held``
     - EN's second fall to ready falling, after the restart; negative where ready fell while EN was still high
     - at least 0 ns
     - 0.9494
     - 62.83
     - 34.3
     - ns
     - extracted core
   * - ``core_comp_delay``
     - a 10 mV/ns ramp crossing V_TH to the comparator output at half supply, worse of comp1 and comp2
     - at most 10 ns
     - 8.11
     - 9.144
     - 7.444
     - ns
     - extracted core
   * - ``ramp_wiring``
     - extracted capacitance on a ramp node, to ground and to every other net, larger of r1 and r2
     - at most 20 fF
     - 4.571
     - -
     - -
     - fF
     - extracted core
   * - ``ramp_wiring_skew``
     - difference between the extracted capacitance on r1 and on r2
     - at most 5 fF
     - 0
     - -
     - -
     - fF
     - extracted core

.. end generated: design rows

5 Typical performance curves
============================

The curves below are drawn by `scripts/datasheet_plots.py` from the CSV
files in doc/data, which `scripts/datasheet_data.py` reduced from the run
folders of the run named in section 4. Each curve names that run. The
ramps of Figure 1 start near 0.15 V, where the sampling capacitor's charge
lifts them, and end at the reference.

.. figure:: minroc_waveforms.png

   Figure 1. CLK, both ramps and V_TH in steady state at tt, code 64, with
   the extracted core, from `make sim` (`scripts/sim.py`) in the
   clean-clone CI run of commit f685426.

.. generated: curves

.. figure:: freq_vs_temp.png

   Figure 2. Trimmed frequency against temperature at 1.62, 1.80 and 1.98 V, holding each corner's code from the search at 27 C and 1.80 V (trim bench, extracted core). From the clean-clone CI run of commit f685426.

.. figure:: supply_sens.png

   Figure 3. Supply sensitivity of the trimmed frequency, its change from 1.62 to 1.98 V over its 1.80 V value, at -40, 27 and 85 C, with the three parts that the trim bench splits it into: the mean ramp current, the ramp node's capacitance from 0.20 to 0.45 V, and the switching charge left over (trim bench, extracted core). The band is supply_sens's limit. From the clean-clone CI run of commit f685426.

.. figure:: freq_vs_code.png

   Figure 4. Frequency and step against trim code, all 128 codes at each corner. The steps come from the DC charging current (trim_dc bench, schematic), the frequency is the transient frequency at code 64 scaled by that current, and the end codes are marked with their own transients (trim_ends bench, extracted core). From the clean-clone CI run of commit f685426.

.. figure:: startup.png

   Figure 5. Period error against time from EN rising, against the settled period, at code 64 at every corner (startup bench, extracted core). From the clean-clone CI run of commit f685426.

.. figure:: mismatch_histogram.png

   Figure 6. Untrimmed frequency at code 64 over the 30 fixed-seed mismatch samples at tt, combined from the charging-current, capacitor and offset shifts of each sample (mismatch bench, extracted core). From the clean-clone CI run of commit f685426.

.. figure:: noise_density.png

   Figure 7. Charging-current noise density from .noise at the code that each corner is trimmed to, with the period jitter that the charging-current jitter expression gives from it (jitter bench, schematic). It is an estimate, since a transient holds no device noise. From the clean-clone CI run of commit f685426.

.. end generated: curves

6 Operation
===========

6.1 Switch phases
-----------------

Every latch flip starts one delay line of seven units of about 1 ns at tt.
The starting side's sampling capacitor leaves the summing node (unit 0), its
ramp discharge opens (1), the sampling capacitor joins the empty ramp (2),
and the current is steered to it (3). The ending side then waits two units
with no current flowing, opens the sampling capacitor's bottom plate (5) and
top plate (6), and finally discharges its ramp and returns the sampling
capacitor to the summing node (7).

Each ramp node carries two dummies, each driven by a local inverter from
the gate net of the discharge switch or of the sampling capacitor's
top-plate switch. They take back the charge that these switches put on the
ramp as the discharge opens (1) and as the sampling capacitor joins (2),
which would otherwise follow VDD. The join dummy (6 um against the 4 um
switch) is sized past the join charge, so that the ramp's start also
balances the charge that the summing-node and bottom-plate switches leave
in the integrator. The dummies' other edges come after the peak is held
(6 and 7), so they do not reach the period.

The charging current holds its value over supply as well. The bias cell's
PMOS mirror is cascoded, so the PTAT current I_P does not follow VDD, and
the ramp source's cascode takes its gate from a PTAT voltage to ground,
with its well on its own source, so that its junction on the ramp node
does not follow VDD either. The supply sensitivity of the trimmed
frequency and its three parts are given in section 4.2.

6.2 Trim string
---------------

The trim is a 128-tap string with geometric steps of 0.54 %, read Kelvin
fashion: a sense tree carries the selected tap to the op-amp and carries no
current, and a force tree feeds the current into the group of 16 taps that
holds it. The code is monotonic by construction.

6.3 Start-up and shut-down
--------------------------

While EN is low the bias cell is off and the ramps, the integrator and the
latch are held in reset. When EN rises the bias cell starts through its own
start-up branch, whose detector can sink at least 8 times what its pull-up
gives once the bias runs, so the kick cannot return while EN is high. Its
ready output (rdy) rises once the currents run, 3.5 to 9.5 us after EN
(section 4.2). Until rdy rises the integrator op-amp is powered with its
capacitor shorted, so V_TH sits at V_REF, ramp 1 is held empty and the
latch is reset. Until rdy the ramp source takes the reference op-amp's
output directly while the filter capacitor is precharged from it through
10 kOhm. At rdy the ramp source's gate moves to the filter. CLK is released
by a latch that opens only while the internal clock is low, so the first
pulse on CLK is a whole one. When EN falls the same latch closes while the
internal clock is low, and only then is the bias released.

7 Trim procedure
================

The tester trims at 27 C and 1.80 V with the counter in test mode. TEST is
held high and GATE opens a 100 us window; the counter counts the CLK cycles
that see GATE high and then shifts the count out on SDO. The bits are set
from TRIM[6] to TRIM[0]: each bit is set, and after EN rises and after each
TRIM change the tester waits at least 40 us before GATE opens; then the
count is read, and the bit is kept where the count is at most 1002. The
wait is needed because the ramp source follows a new code through its
30 kHz gate filter (section 6.3). 40 us is 7.5 time constants of that
filter, which leaves bit 6's 41 % step well under a tenth of a count.
With that wait, after seven steps the frequency lies between
-0.27 % and +0.30 % of 10.0 MHz, before the count's own uncertainty of one
cycle.

The counter (rtl/minroc_counter.sv) runs on CLK. GATE passes a two-flop
synchroniser, and the 16-bit count holds at all ones rather than wrapping.
The serial frame is listed below. TEST low clears every flop at once and
holds SDO low, and the release from reset is synchronised to CLK.

.. list-table:: Serial frame on SDO
   :header-rows: 1
   :widths: 30 70

   * - CLK rising edge after GATE falls
     - SDO
   * - 1 and 2
     - low
   * - 3
     - start bit, high
   * - 4 to 19
     - count bit 15 (MSB) to bit 0, one a cycle
   * - 20 onwards
     - low

SDO changes on rising CLK edges, so the tester samples it on falling edges.
Where GATE falls close to a CLK edge, the frame can start one edge later,
so the tester waits for the start bit.

The transistor-level trim bench finds the code that these seven steps end
on, the highest code whose simulated frequency is at most 10.028 MHz. Since
the frequency rises with code, it runs code 64 and then the two adjacent
codes that bracket 10.028 MHz, forecast from the string's step, instead of
all seven trials; where its runs do not rise with code, it runs the seven
steps themselves.
Each of its runs starts at its own code and measures the frequency once
it has settled, so it stands for a tester that keeps the wait above.

8 Core layout and area
======================

The integrator and comparator core is drawn by `layout/minroc_core.py`, a
klayout.db script with its own device generators. Side 1 (sampling
capacitor Cs1, its switches, comparator 1 and the r1 pin) is one cell, and
side 2 is that cell mirrored, with Cint, the reset switch and the
integrator op-amp between them. Each ramp input runs as one straight column
from the sampling switch to the comparator input, beside its pin, and every
core-level route is placed by the script net by net. The integrator
op-amp's input pair is common-centroid (ABBA, three times, with a dummy at
each end). The core measures 126.0 um by 100.4 um. It passes the kit's
KLayout DRC deck and Magic's full rules with no error, and Magic's
extraction matches the schematic in Netgen.

The drawn core's figures after extraction are in the design rows of
section 4.3. The whole-oscillator benches simulate this extracted core in
place of its schematic.

The figure below is written by `scripts/layout_png.py` from the generated
GDS.

.. image:: minroc_core_layout.png


The area of every block is given below. The core's is its drawn outline.
Every other block is not drawn yet, so its figure is the sum of its device
footprints from the schematic (transistor gates with their diffusion strips,
resistor bodies with their heads, MIM plates with their enclosure), with no
spacing or routing. The drawn core's outline is about 5.4 times its own
device footprints, which gives an idea of what routing will add. The
counter's figure is the die of its OpenROAD run, and it is placed in the
digital top. `scripts/area.py` writes the figures (doc/data/area.csv) from
the schematics, the core's GDS and the flow's report.

.. generated: area

.. list-table:: Block areas
   :header-rows: 1
   :widths: 26 12 14 12 36

   * - Block
     - Source
     - Devices (um2)
     - Area (um2)
     - Basis
   * - minroc_bias (``xbias``)
     - estimated
     - 4939
     - 4939
     - device footprints, no spacing or routing
   * - minroc_iref (``xiref``)
     - estimated
     - 11717
     - 11717
     - device footprints, no spacing or routing
   * - minroc_trim (``xtrim``)
     - estimated
     - 7566
     - 7566
     - device footprints, no spacing or routing
   * - minroc_ramp (``xramp``)
     - estimated
     - 994
     - 994
     - device footprints, no spacing or routing
   * - minroc_core (``xcore``)
     - drawn
     - 2326
     - 12653
     - outline 126.0 x 100.4 um
   * - minroc_logic (``xlogic``)
     - estimated
     - 212
     - 212
     - device footprints, no spacing or routing
   * - minroc_counter (``counter``)
     - routed
     - -
     - 5737
     - die of the OpenROAD flow, placed in the digital top
   * - total
     - 
     - 
     - 43818
     - sum of the rows above

.. end generated: area

9 Behavioural model
===================

`model/minroc_model.sv` is a real-number SystemVerilog model for system
simulation. Each half period one ramp starts from the charge that its
sampling capacitor brings from the summing node and rises at I / C_R until the
comparator trips and the current is steered, and the integrator then moves
V_TH by -(Cs / Cint)(V_peak - V_sum). Once settled, the delays drop out::

    T = 2 (C_R (V_sum + V_hold) - Cs V_sum - Q_inj) / I

V_sum is V_REF plus the integrator's offset, V_hold is the amount by which
the held peak rests above the summing node (sampling-switch injection), and
Q_inj is the switch charge that enters a ramp as it starts. The trim code
scales I by the string's ratio of 1.0054 a code.

The parameters are read from a file named by the plusarg
`+minroc_params=FILE` (lines of `name = value` in SI units). Without it the
model uses the values that the model bench measured at tt. The model bench
(`benches/model.py`) takes every parameter from block runs at the corner
being judged: the charging current held at five ramp levels, the ramp,
sampling and integrating capacitances, the integrator's offset, the
comparator and steering delays, and two cycled runs of ramp 2, its sampling
capacitor and the core, switched by the real logic with the loop opened at
the latch inputs, which give V_hold and Q_inj. It then compares the model
with one transistor-level transient at code 64.

The model bench prints the parameter file of each corner in its log. The
table below gives every parameter at every corner, from the run named in
section 4, so that the model can be run at a corner with a file of these
lines and no bench. At each corner model_match compares the model with the
whole oscillator on the extracted core (section 4.1).

.. generated: model

.. list-table:: Model parameters at each corner
   :header-rows: 1
   :widths: 18 30 14 14 14 10

   * - Name
     - Meaning
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - ``current``
     - charging current at current_code
     - 1.199445e-05
     - 1.030031e-05
     - 1.395625e-05
     - A
   * - ``current_code``
     - code at which current was held
     - 64
     - 64
     - 64
     - 
   * - ``trim_ratio``
     - current ratio between adjacent codes
     - 1.005400e+00
     - 1.005400e+00
     - 1.005400e+00
     - 
   * - ``ramp_cap``
     - ramp capacitance, MIM and wiring
     - 1.255065e-12
     - 1.408994e-12
     - 1.109604e-12
     - F
   * - ``sample_cap``
     - sampling capacitance
     - 2.760291e-13
     - 3.097794e-13
     - 2.443767e-13
     - F
   * - ``integrator_cap``
     - integrating capacitance
     - 4.999126e-13
     - 5.641340e-13
     - 4.395904e-13
     - F
   * - ``reference``
     - V_REF
     - 6.000000e-01
     - 6.000000e-01
     - 6.000000e-01
     - V
   * - ``offset``
     - integrator input offset
     - -2.449953e-04
     - -6.340464e-05
     - -4.305457e-04
     - V
   * - ``hold_offset``
     - held peak above the summing node
     - 4.455484e-03
     - 4.740265e-03
     - 1.043721e-02
     - V
   * - ``injected_charge``
     - switch charge into a starting ramp
     - -9.563957e-15
     - -8.861176e-15
     - -3.946613e-15
     - C
   * - ``comparator_delay``
     - comparator delay on a ramp charged by current
     - 7.840107e-09
     - 1.039100e-08
     - 6.206510e-09
     - s
   * - ``steering_delay``
     - latch to current steering
     - 3.751638e-09
     - 5.295201e-09
     - 3.014735e-09
     - s

.. end generated: model
