* ============================================================================
* minroc_logic.spice   Latch, switch phases and clock gate
* ============================================================================
* One delay line from the latch output orders every switch edge. After a
* latch flip the starting side's Cs leaves the summing node (0), its
* discharge opens (1), Cs joins the ramp (2), the current is steered (3),
* then the ending side opens its Cs bottom plate (5) and top plate (6), and
* finally discharges its ramp and returns Cs to the summing node (7).
* Numbers are delay units of about 1 ns at tt.

.subckt minroc_logic en rdy c1 c2 clk bias_en st1 st2 dis1 dis2 s1sum s2sum
+ s1ramp s2ramp s1bot s2bot rst vdd vss

* ----------------------------------------------------------------------------
* Ready inversion
* ----------------------------------------------------------------------------
xrdyn   rdyb rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdyp   rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* SR latch, reset dominant
* ----------------------------------------------------------------------------
* q = nor(c2, rdyb, qb)
xlq1    q c2 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlq2    q rdyb vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlq3    q qb vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlq4    lqa c2 vdd vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xlq5    lqb rdyb lqa vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xlq6    q qb lqb vdd    sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* qb = nor(c1, q)
xlb1    qb c1 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb2    qb q vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb3    lba c1 vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xlb4    qb q lba vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Delay line, seven units
* ----------------------------------------------------------------------------
* Long-channel first inverter and a gate load set about 1 ns a unit.
xd1n    q1n q vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p    q1n q vdd vdd    sky130_fd_pr__pfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1c    vss q1n vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1in   q1 q1n vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1ip   q1 q1n vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n    q2n q1 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p    q2n q1 vdd vdd   sky130_fd_pr__pfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2c    vss q2n vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2in   q2 q2n vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2ip   q2 q2n vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3n    q3n q2 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3p    q3n q2 vdd vdd   sky130_fd_pr__pfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3c    vss q3n vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3in   q3 q3n vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3ip   q3 q3n vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd4n    q4n q3 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4p    q4n q3 vdd vdd   sky130_fd_pr__pfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4c    vss q4n vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4in   q4 q4n vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4ip   q4 q4n vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd5n    q5n q4 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5p    q5n q4 vdd vdd   sky130_fd_pr__pfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5c    vss q5n vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5in   q5 q5n vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5ip   q5 q5n vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd6n    q6n q5 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd6p    q6n q5 vdd vdd   sky130_fd_pr__pfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6c    vss q6n vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6in   q6 q6n vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd6ip   q6 q6n vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd7n    q7n q6 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd7p    q7n q6 vdd vdd   sky130_fd_pr__pfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7c    vss q7n vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7in   q7 q7n vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd7ip   q7 q7n vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Side 2 phases, active while q is high
* ----------------------------------------------------------------------------
* s2sum = nor(q, q7)
xa1     s2sum q vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2     s2sum q7 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3     a_m q vdd vdd      sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa4     s2sum q7 a_m vdd   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* dis2 = nor(q1, q7)
xb1     dis2 q1 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2     dis2 q7 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3     b_m q1 vdd vdd     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xb4     dis2 q7 b_m vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* s2ramp = or(q2, q6)
xc1     c_o q2 vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2     c_o q6 vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc3     c_m q2 vdd vdd     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xc4     c_o q6 c_m vdd     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xc5     s2ramp c_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc6     s2ramp c_o vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* s2bot = nand(q5n, q7)
xe1     s2bot q5n e_m vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe2     e_m q7 vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe3     s2bot q5n vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe4     s2bot q7 vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Side 1 phases, active while q is low
* ----------------------------------------------------------------------------
* s1sum = and(q, q7)
xf1     f_o q f_m vss      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf2     f_m q7 vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf3     f_o q vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf4     f_o q7 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf5     s1sum f_o vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf6     s1sum f_o vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* dis1 = nand(nand(q1, q7), rdy), closed through reset
xg1     g_o q1 g_m vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg2     g_m q7 vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg3     g_o q1 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg4     g_o q7 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg5     dis1 g_o g_n vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg6     g_n rdy vss vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg7     dis1 g_o vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg8     dis1 rdy vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* s1ramp = nand(q2, q6)
xh1     s1ramp q2 h_m vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh2     h_m q6 vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh3     s1ramp q2 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh4     s1ramp q6 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* s1bot = nand(q5, q7n)
xi1     s1bot q5 i_m vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2     i_m q7n vss vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3     s1bot q5 vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4     s1bot q7n vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Current steering, break before make
* ----------------------------------------------------------------------------
* n1 = nor(q3, st2), st1 = buf(n1)
xj1     j_n q3 vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj2     j_n st2 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj3     j_m q3 vdd vdd     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xj4     j_n st2 j_m vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xj5     j_b j_n vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj6     j_b j_n vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xj7     st1 j_b vss vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xj8     st1 j_b vdd vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* n2 = nor(q3n, st1), st2 = buf(n2)
xk1     k_n q3n vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2     k_n st1 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk3     k_m q3n vdd vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xk4     k_n st1 k_m vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xk5     k_b k_n vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk6     k_b k_n vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xk7     st2 k_b vss vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xk8     st2 k_b vdd vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Integrator reset
* ----------------------------------------------------------------------------
xr1     rst_p rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2     rst_p rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr3     rst rst_p vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4     rst rst_p vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Clock gate, open only while the internal clock is low
* ----------------------------------------------------------------------------
* dn = nand(en, rdy), dd = not(dn), qi = not(q)
xm1     dn en m_m vss      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2     m_m rdy vss vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3     dn en vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm4     dn rdy vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm5     dd dn vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm6     dd dn vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm7     qi q vss vss       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm8     qi q vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* sp = nand(dd, qi), rp = nand(dn, qi)
xn1     sp dd n_m vss      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2     n_m qi vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn3     sp dd vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4     sp qi vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn5     rp dn o_m vss      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn6     o_m qi vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn7     rp dn vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn8     rp qi vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* g = nand(sp, gb), gb = nand(rp, g)
xp1     g sp p_m vss       sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2     p_m gb vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3     g sp vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp4     g gb vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp5     gb rp s_m vss      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp6     s_m g vss vss      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp7     gb rp vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp8     gb g vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Clock output, 100 fF load
* ----------------------------------------------------------------------------
* clkn = nand(q, g)
xo1     clkn q u_m vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2     u_m g vss vss      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo3     clkn q vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo4     clkn g vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo5     clka clkn vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo6     clka clkn vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo7     clkb clka vss vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo8     clkb clka vdd vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* last stage sized for 100 fF with edges near 0.5 ns at slow_cold
xo9     clk clkb vss vss   sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo10    clk clkb vdd vdd   sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Bias enable, held until the gate has closed
* ----------------------------------------------------------------------------
* bias_en = or(en, g)
xq1     v_n en vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq2     v_n g vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq3     v_m en vdd vdd     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xq4     v_n g v_m vdd      sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xq5     bias_en v_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq6     bias_en v_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends minroc_logic
