en_fall_known: EN falling twice with a restart, CLK and ready by hand
* ============================================================================
* en_fall_known.sp   Known CLK and ready edges around EN's falls
* ============================================================================
* Every edge is a 0.5 ns ramp for CLK and a 1 ns ramp for EN and ready, so
* each pulse crosses mid-supply exactly as wide as its parameter. EN falls at
* 925.5 ns, rises at 1225.5 ns and falls again at 2400.5 ns. Ready falls
* `held` after that second fall.

* ----------------------------------------------------------------------------
* Pulse widths and ready timing
* ----------------------------------------------------------------------------
.param before1  = 50n
.param cut1     = 30n
.param restart1 = 45n
.param restart2 = 50n
.param before2  = 50n
.param cut2     = 35n
.param held     = 1n
.param off_fall = 955n
.param clk_high = 1.8

* ----------------------------------------------------------------------------
* Supply, EN and CLK
* ----------------------------------------------------------------------------
vdd   vdd  0  1.8
ven   en   0  pwl(0 1.8 925n 1.8 926n 0 1225n 0 1226n 1.8 2400n 1.8 2401n 0)

* first start, then the restart from 2070 ns
vclk  clk  0  pwl(0 0
+ 500n 0  500.5n 1.8  550n 1.8  550.5n 0
+ 600n 0  600.5n 1.8  650n 1.8  650.5n 0
+ 700n 0  700.5n 1.8  750n 1.8  750.5n 0
+ 800n 0  800.5n 1.8  {800n + before1} 1.8  {800.5n + before1} 0
+ 900n 0  900.5n 1.8  {900n + cut1} 1.8  {900.5n + cut1} 0
+ 2070n 0  2070.5n {clk_high}  {2070n + restart1} {clk_high}  {2070.5n + restart1} 0
+ 2170n 0  2170.5n {clk_high}  {2170n + restart2} {clk_high}  {2170.5n + restart2} 0
+ 2270n 0  2270.5n {clk_high}  {2270n + before2} {clk_high}  {2270.5n + before2} 0
+ 2370n 0  2370.5n {clk_high}  {2370n + cut2} {clk_high}  {2370.5n + cut2} 0)
rclk  clk  0  1k

* ----------------------------------------------------------------------------
* Ready, inside xdut as in the benches
* ----------------------------------------------------------------------------
.subckt readiness vdd
vrdy  rdy  0  pwl(0 0 400n 0 401n 1.8 {off_fall} 1.8 {off_fall + 1n} 0
+                 2000n 0 2001n 1.8 {2400n + held} 1.8 {2401n + held} 0)
rrdy  rdy  0  1k
.ends readiness

xdut  vdd  readiness

.control
set filetype=binary
tran 0.1n 2.7u 0 1n
write RAWFILE v(clk) v(en) v(vdd) v(xdut.rdy)
.endc
.end
