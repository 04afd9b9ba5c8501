# ============================================================================
# constraint.sdc   Test counter clock, ports and derate
# ============================================================================

current_design minroc_counter

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# 50 ns is half the nominal 100 ns period, which covers the fastest trim
# code at fast_hot (about 14 MHz) with the oscillator's spread to spare.
set clock_period 50.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition  0.5 [get_clocks clk]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# GATE enters only through the two-flop synchroniser, and TEST only clears
# flops (its release is synchronised), so neither has a timed path.
set_false_path -from [get_ports {gate test}]
set_input_transition 2.0 [get_ports {gate test}]

# ----------------------------------------------------------------------------
# Serial output
# ----------------------------------------------------------------------------
# The tester samples SDO on the falling edge of CLK, so each bit must settle
# within half a period into 100 fF.
set_output_delay -max [expr {$clock_period / 2}] -clock clk [get_ports sdo]
set_output_delay -min 0.0 -clock clk [get_ports sdo]
set_load 0.100 [get_ports sdo]
