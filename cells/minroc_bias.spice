* ============================================================================
* minroc_bias.spice   PTAT bias currents, start-up and ready flag
* ============================================================================

.subckt minroc_bias en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas ip vdd vss

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
xenbp    en_b    en      vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum logic
xenbn    en_b    en      vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58   $ minimum logic
xenpp    en_buf  en_b    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum logic
xenpn    en_buf  en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58   $ minimum logic

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* The ratioed NMOS are copies of one unit instance, because nf and width
* steps do not scale current exactly in these models. xp1 is cascoded from
* its own gate bias pcas, which sits a fixed V_SG under vdd. With its drain
* on ngate, xp1's V_SD followed the supply while the diode xp2's did not,
* and the mirror ratio moved I_P by 1.6 %/V.
xp1      p1d     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=20   nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 200 um2 keeps the mirror term near 0.4 % of I_P, lvt for 1.62 V headroom
xp2      pgate   pgate   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=20   nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matched to xp1
xp1k     ngate   pcas    p1d     p1d  sky130_fd_pr__pfet_01v8_lvt w=20   l=1    nf=1  ad=5.8   as=5.8   pd=40.58 ps=40.58  $ wide, so its V_SG stays well under xpb's; short, so pcas settles fast at start-up
xpb      pcas    pcas    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10   nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ narrow, puts xp1 at 0.50 to 0.78 V of V_SD, about twice its V_DSAT
xpbn     pcas    ngate   vss     vss  sky130_fd_pr__nfet_01v8     w=20   l=2    nf=2  ad=5.8   as=5.8   pd=21.16 ps=21.16  $ quarter of a unit, 0.4 uA
xm1k     ngate   cascode drain1  vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=2  ad=11.6  as=11.6  pd=41.16 ps=41.16  $ cascode so M1 sits at the same V_DS as the I_P sink
xm1      drain1  ngate   vss     vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ unit, W/L 40 keeps 1.6 uA in weak inversion, 160 um2 for matching
xm2k     pgate   cascode drain2  vss  sky130_fd_pr__nfet_01v8     w=160  l=0.5  nf=1  ad=46.4  as=46.4  pd=320.6 ps=320.6  $ wide so M2 keeps about 0.1 V of V_DS above the resistor
xm2a     drain2  ngate   rtop    vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ K = 8 units
xm2b     drain2  ngate   rtop    vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ K = 8 units
xm2c     drain2  ngate   rtop    vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ K = 8 units
xm2d     drain2  ngate   rtop    vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ K = 8 units
xm2e     drain2  ngate   rtop    vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ K = 8 units
xm2f     drain2  ngate   rtop    vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ K = 8 units
xm2g     drain2  ngate   rtop    vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ K = 8 units
xm2h     drain2  ngate   rtop    vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ K = 8 units

* R_B, 18 units (about 42 kOhm at 27 C) for 1.6 uA per branch
xrb1     rtop    rb1     vss     minroc_runit
xrb2     rb1     rb2     vss     minroc_runit
xrb3     rb2     rb3     vss     minroc_runit
xrb4     rb3     rb4     vss     minroc_runit
xrb5     rb4     rb5     vss     minroc_runit
xrb6     rb5     rb6     vss     minroc_runit
xrb7     rb6     rb7     vss     minroc_runit
xrb8     rb7     rb8     vss     minroc_runit
xrb9     rb8     rb9     vss     minroc_runit
xrb10    rb9     rb10    vss     minroc_runit
xrb11    rb10    rb11    vss     minroc_runit
xrb12    rb11    rb12    vss     minroc_runit
xrb13    rb12    rb13    vss     minroc_runit
xrb14    rb13    rb14    vss     minroc_runit
xrb15    rb14    rb15    vss     minroc_runit
xrb16    rb15    rb16    vss     minroc_runit
xrb17    rb16    rb17    vss     minroc_runit
xrb18    rb17    vss     vss     minroc_runit

* ----------------------------------------------------------------------------
* Cascode gate
* ----------------------------------------------------------------------------
xp5      cascode pgate   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1.25 l=5    nf=1  ad=0.362 as=0.362 pd=3.08  ps=3.08   $ about 0.8 uA, short so pgate stays light
xmcb     cascode cascode vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=3    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ sets the unit drains near 0.11 V

* ----------------------------------------------------------------------------
* Off state
* ----------------------------------------------------------------------------
xoffp    pgate   en_buf  vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ switch
xoffn    ngate   en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ switch
xoffc    cascode en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ switch
xoffb    nbias   en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ switch

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The detector is cascoded like the core, so start stays high until the
* cascode gate is up and real current flows. The second kick raises the
* cascode gate, whose 0.8 uA bias alone would take several microseconds.
* Once the bias runs, the detector must sink at least three times what the
* pull-up gives, or the kick comes back and holds the ready ramp at ground.
* The ratio is lowest with ff pull-ups, high passives, -40 C and 1.98 V,
* where the pull-up is strongest and the PTAT unit current is lowest.
xpu1     start_p1 en_b   vdd      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=16   nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ stack of four, 0.30 uA at ff, -40 C, 1.98 V
xpu2     start_p2 en_b   start_p1 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=16   nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ 0.42/20 um meets a fatal parameter in the ss bin
xpu3     start_p3 en_b   start_p2 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=16   nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ stack of four
xpu4     start    en_b   start_p3 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=16   nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ stack of four
xdetka   start   cascode det_a   vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=2  ad=11.6  as=11.6  pd=41.16 ps=41.16  $ copy of xm1k
xdeta    det_a   ngate   vss     vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ two units, 8 times the pull-up at the worst case
xdetkb   start   cascode det_b   vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=2  ad=11.6  as=11.6  pd=41.16 ps=41.16  $ copy of xm1k
xdetb    det_b   ngate   vss     vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ copy of xm1
xkick    pgate   start   ngate   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=2    nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58   $ weak, limits the overshoot
xkickc   vdd     start   cascode vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ follower
xstoff   start   en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ switch

* ----------------------------------------------------------------------------
* Output sinks
* ----------------------------------------------------------------------------
xp3      nbias   pgate   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1.4  l=5    nf=1  ad=0.406 as=0.406 pd=3.38  ps=3.38   $ 1.0 uA reference, width trimmed in simulation
xmb      nbias   nbias   vss     vss  sky130_fd_pr__nfet_01v8     w=4    l=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ moderate inversion, small and fast
xoref    ib_ref  nbias   vss     vss  sky130_fd_pr__nfet_01v8     w=9    l=4    nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58  $ 2.5 uA, width trimmed in simulation
xoint    ib_int  nbias   vss     vss  sky130_fd_pr__nfet_01v8     w=17.5 l=4    nf=1  ad=5.075 as=5.075 pd=35.58 ps=35.58  $ 5 uA
xoc1     ib_c1   nbias   vss     vss  sky130_fd_pr__nfet_01v8     w=17.5 l=4    nf=1  ad=5.075 as=5.075 pd=35.58 ps=35.58  $ 5 uA
xoc2     ib_c2   nbias   vss     vss  sky130_fd_pr__nfet_01v8     w=17.5 l=4    nf=1  ad=5.075 as=5.075 pd=35.58 ps=35.58  $ 5 uA
xocas    ib_cas  nbias   vss     vss  sky130_fd_pr__nfet_01v8     w=7    l=4    nf=1  ad=2.03  as=2.03  pd=14.58 ps=14.58  $ 2 uA

* I_P sink, cascoded within 0.2 V of headroom
xipka    ip      cascode drain_ip vss sky130_fd_pr__nfet_01v8     w=40   l=2    nf=2  ad=11.6  as=11.6  pd=41.16 ps=41.16  $ same density as xm1k
xipkb    ip      cascode drain_ip vss sky130_fd_pr__nfet_01v8     w=40   l=2    nf=2  ad=11.6  as=11.6  pd=41.16 ps=41.16  $ same density as xm1k
xipa     drain_ip ngate  vss     vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ 2 units, 3.2 uA
xipb     drain_ip ngate  vss     vss  sky130_fd_pr__nfet_01v8     w=80   l=2    nf=10 ad=23.2  as=23.2  pd=85.8  ps=85.8  $ 2 units, 3.2 uA

* ----------------------------------------------------------------------------
* Ready delay
* ----------------------------------------------------------------------------
xpr      ramp    pgate   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=7.75 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ about 0.2 uA charge current, small gate so the ramp reaching vdd barely kicks pgate
xcr      ramp    vss     sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215                                         $ 0.75 pF, sets about 4.7 us at tt, after the reference op-amp has slewed
xrr1     ramp    en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ switch
xrr2     ramp    start   vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ holds the ramp while the kick is on

* Schmitt trigger
xsp1     trig_p  ramp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long, limits crowbar on the slow ramp
xsp2     late_b  ramp    trig_p  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long
xsp3     trig_p  late_b  vss     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ hysteresis
xsn1     trig_n  ramp    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long
xsn2     late_b  ramp    trig_n  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long
xsn3     trig_n  late_b  vdd     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ hysteresis

* Gate with enable
xnp1     nor_mid late_b  vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum logic
xnp2     ready   en_b    nor_mid vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum logic
xnn1     ready   late_b  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum logic
xnn2     ready   en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum logic

* Output buffer
xb1p     ready_b ready   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum logic
xb1n     ready_b ready   vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58   $ minimum logic
xb2p     rdy     ready_b vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives 20 fF
xb2n     rdy     ready_b vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives 20 fF

.ends minroc_bias
