* ============================================================================
* supply_split_garbled.spice   Top cell cut short before its .ends
* ============================================================================
.subckt minroc vdd vss en clk
xbias   en rdy vdd vss minroc_bias
xiref   rdy iout vdd vss minroc_iref
.subckt minroc_logic en rdy c1 clk vdd vss
.ends minroc_logic
