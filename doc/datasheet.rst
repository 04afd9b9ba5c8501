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
The period jitter estimated from .noise of the charging current is 160 to
165 ppm rms over the corners (jitter bench in the clean-clone CI run of
commit 08aa097).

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

3 Operation
===========

3.1 Start-up and shut-down
--------------------------

While EN is low the bias cell is off and the ramps, the integrator and the
latch are held in reset. When EN rises the bias cell starts through its own
start-up branch, whose detector can sink at least 8 times what its pull-up
gives once the bias runs, so the kick cannot return while EN is high. Its
ready output (rdy) rises about 3.5 to 9.5 us later, once the currents run.
In the startup bench of the clean-clone CI run of commit 7013f9c rdy rose
9.22 us after EN at slow_cold and the first CLK edge came 9.32 us after EN
(tt 5.38 and 5.45 us, fast_hot 3.49 and 3.55 us). Until rdy rises the
integrator op-amp is powered with its capacitor shorted, so V_TH sits at V_REF, ramp 1 is held empty and the latch
is reset. Until rdy the ramp source takes the reference op-amp's output
directly while the filter capacitor is precharged from it through
10 kOhm; at rdy the ramp source's gate moves to the filter. CLK is released by a latch that opens only while the internal clock
is low, so the first pulse on CLK is a whole one. When EN falls the same latch
closes while the internal clock is low, and only then is the bias released.

3.2 Switch phases
-----------------

Every latch flip starts one delay line of seven units of about 1 ns at tt.
The starting side's sampling capacitor leaves the summing node (unit 0), its
ramp discharge opens (1), the sampling capacitor joins the empty ramp (2),
and the current is steered to it (3). The ending side then waits two units
with no current flowing, opens the sampling capacitor's bottom plate (5) and
top plate (6), and finally discharges its ramp and returns the sampling
capacitor to the summing node (7).

3.3 Trim
--------

The trim is a 128-tap string with geometric steps of 0.54 %, read Kelvin
fashion: a sense tree carries the selected tap to the op-amp and carries no
current, and a force tree feeds the current into the group of 16 taps that
holds it. The code is monotonic by construction.

4 Trim procedure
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

5 Waveforms
===========

The figure below shows CLK, both ramps and V_TH in steady state at tt, code
64, with the extracted core, from `make sim` (`scripts/sim.py --core
build/extracted/minroc_core.spice`, the clean-clone CI run of commit
64f0a77), which writes it as build/sim/minroc_sim.png. The ramps start near
0.15 V, where the sampling capacitor's charge lifts them, and end at the
reference.

.. image:: minroc_waveforms.png

6 Core layout
=============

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

The table below gives the drawn core's figures after extraction, from
`signoff run signoff/minroc_core.toml` with the comparator's pair in a well
on vdd (MINROC Design Notes, section 1.2, item 4). No clean-clone CI run has
been made of that change yet. The whole-oscillator benches of
signoff/minroc.toml simulate this extracted core in place of its schematic.

.. list-table:: Drawn core after extraction
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - comparator delay, 10 mV/ns ramp (core_comp_delay)
     - 8.11 ns
     - 9.14 ns
     - 7.44 ns
     - at most 10 ns
   * - integrator loop phase margin (pm_integrator_drawn)
     - 75.7 deg
     - 83.2 deg
     - 67.8 deg
     - at least 55 deg
   * - wiring on r1 and on r2 (ramp_wiring)
     - 4.57 fF
     -
     -
     - at most 20 fF
   * - difference between r1 and r2 (ramp_wiring_skew)
     - 0.00 fF
     -
     -
     - at most 5 fF

The figure below is written by `scripts/layout_png.py` from the generated
GDS.

.. image:: minroc_core_layout.png

7 Behavioural model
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
