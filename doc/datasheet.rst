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

.. generated: characteristics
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
1.80 V, in the trim bench's transients.

.. generated: corners
.. end generated: corners

The running current at tt is split by block as follows.

.. generated: supply
.. end generated: supply

4.3 Design rows
---------------

The rows below are the design's own margins, held in CI beside the
specification's. They guard the start-up, the comparator's headroom, the
restart after EN falls, the rejection of comparator delay by the
integrated-error feedback, and the drawn core.

.. generated: design rows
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
   clean-clone CI run of commit 64f0a77.

.. generated: curves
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
from TRIM[6] to TRIM[0]: each bit is set, the count is read, and the bit is
kept where the count is at most 1002. After seven steps the frequency lies
between -0.27 % and +0.30 % of 10.0 MHz, before the count's own uncertainty
of one cycle.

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

The transistor-level trim bench runs the same seven steps on the simulated
frequency and keeps a bit where the frequency is at most 10.028 MHz.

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
digital top. The table is written by `scripts/area.py`.

.. generated: area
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
.. end generated: model
