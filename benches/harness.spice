* ============================================================================
* harness.spice   Whole-oscillator fixture shared by the benches
* ============================================================================
* Needs .param code and t_enable from the deck that includes it.

.include $ROOT/cells/minroc_iref.spice
.include $ROOT/cells/minroc.spice

* ----------------------------------------------------------------------------
* Supply, reference and enable
* ----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vrefs   vrefs 0     0.6
rref    vrefs vref  10k
ven     ens   0     pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
ren     ens   en    1k

* ----------------------------------------------------------------------------
* Trim pins, test pins
* ----------------------------------------------------------------------------
vt0     ts0   0     {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1     ts1   0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2     ts2   0     {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3     ts3   0     {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4     ts4   0     {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5     ts5   0     {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vt6     ts6   0     {vdd * (floor(code / 64) - 2 * floor(code / 128))}
rt0     ts0   t0    1k
rt1     ts1   t1    1k
rt2     ts2   t2    1k
rt3     ts3   t3    1k
rt4     ts4   t4    1k
rt5     ts5   t5    1k
rt6     ts6   t6    1k
vtest   tests 0     0
rtest   tests test  1k
vgate   gates 0     0
rgate   gates gate  1k

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
xdut    vdd 0 vref en t0 t1 t2 t3 t4 t5 t6 test gate clk sdo minroc
cclk    clk   0     100f
csdo    sdo   0     100f
