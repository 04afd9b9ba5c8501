* ============================================================================
* minroc_runit.spice   Unit resistor of the reference and bias strings
* ============================================================================
* Every resistor that sets the charging current or the PTAT voltage shares
* this make-up (head 0.23, body 0.18, generic 0.58 of 2.33 kOhm at 27 C),
* so their ratios hold over temperature and process. Composite TC is about
* +608 ppm/K from the kit's models.

.subckt minroc_runit r0 r1 sub
xhigh   r0 mid sub sky130_fd_pr__res_high_po   w=0.5 l=0.4
xgen    mid r1     sky130_fd_pr__res_generic_po w=0.5 l=12.5
.ends minroc_runit
