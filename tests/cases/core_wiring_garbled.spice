* ============================================================================
* core_wiring_garbled.spice   Extracted core with one garbled capacitor
* ============================================================================
.subckt minroc_core r1 r2 vss
Cw0 r1 vss 2.5e-15
Cw1 r2 vss 4.75e-1x5
.ends minroc_core
