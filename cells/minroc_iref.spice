* ============================================================================
* minroc_iref.spice   Charging current reference and ramp mirror
* ============================================================================
* The op-amp holds the sensed tap at V_REF while the PTAT sink pulls I_P out
* of node bot, so I = (V_REF + I_P R_P) / R_below(code).

.subckt minroc_iref vref sense force bot iout ib_ref ib_cas en rdy vdd vss

* ----------------------------------------------------------------------------
* Loop amplifier
* ----------------------------------------------------------------------------
* 12.8 pF Miller and the default zero resistor hold 70 degrees with M0 as a
* third gain stage and the sense tree's pole near 5 MHz
xamp    sense vref vg ib_ref vdd vss minroc_opamp cw=80 cl=80 lz=16

* ----------------------------------------------------------------------------
* M0 and the ramp source, 1:1
* ----------------------------------------------------------------------------
* Both sources share one switched rail, because with the bias off the op-amp
* output floats low and would leave M0 fully on. The switch drops 2 mV.
xeni    enb en vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp    enb en vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrail   rail enb vdd vdd    sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 36 um2 each, small gate load on the op-amp so its output pole stays high
xm0     d0 vg s0 vdd    sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1     d1 g1 s1 vdd    sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Source degeneration, about 0.2 V at code 64. It divides the pair's V_T
* mismatch and its own noise by 1 + gm R, about 2.2.
xrs0    rail s0 vdd         sky130_fd_pr__res_high_po w=1.41 l=71.5
xrs1    rail s1 vdd         sky130_fd_pr__res_high_po w=1.41 l=71.5

* ----------------------------------------------------------------------------
* Gate filter of the ramp source
* ----------------------------------------------------------------------------
* R_F and C_F put a 30 kHz pole between the op-amp and the ramp source, which
* keeps the op-amp's, M0's and the bias's noise out of the ramps. Until rdy
* the ramp source takes the op-amp's output directly and C_F is precharged
* through 10 kOhm, so start-up does not wait for the 5 us time constant.
* vg spans 0.3 to 1.2 V over the corners, so every switch is a full
* transmission gate. C_F sits on the rail so that supply steps reach gate
* and source alike.
xrf     vg cf vdd           sky130_fd_pr__res_high_po w=0.35 l=530
xcf1    rail cf rail rail   sky130_fd_pr__pfet_01v8_lvt w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcf2    rail cf rail rail   sky130_fd_pr__pfet_01v8_lvt w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcf3    rail cf rail rail   sky130_fd_pr__pfet_01v8_lvt w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcf4    rail cf rail rail   sky130_fd_pr__pfet_01v8_lvt w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcf5    rail cf rail rail   sky130_fd_pr__pfet_01v8_lvt w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrpre   vg pre vdd          sky130_fd_pr__res_high_po w=0.35 l=10.5
xspren  pre rdy_b cf vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsprep  pre rdy cf vdd      sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsdirn  vg rdy_b g1 vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsdirp  vg rdy g1 vdd       sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsfltn  cf rdy g1 vss       sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsfltp  cf rdy_b g1 vdd     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrdyp   rdy_b rdy vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrdyn   rdy_b rdy vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
* Both drains sit at one voltage for every code and supply. The gate bias
* casg is taken from ground, not from vdd, and each well sits on its own
* source, so that the junctions on force and on the ramp node iout do not
* move with the supply.
xmc0    force casg d0 d0    sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmc1    iout casg d1 d1     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ----------------------------------------------------------------------------
* Cascode bias from ib_cas
* ----------------------------------------------------------------------------
* ib_cas is copied into R_G, so casg = I_cas R_G is PTAT and the drains sit
* near 0.88 V at tt. The cascode's V_SG falls with temperature as casg rises,
* which keeps the drains between 0.78 and 1.02 V over the corners: M0 keeps
* 331 mV at slow_cold and code 127, and the cascode stays out of triode at
* the ramp peak at fast_hot. C_G holds casg against the ramp node's steps,
* which reach it through the cascode's gate-drain capacitance.
xcd     ib_cas ib_cas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc     casg ib_cas vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrg     casg vss vss          sky130_fd_pr__res_high_po w=0.35 l=207
xcg     casg vss              sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* ----------------------------------------------------------------------------
* R_P, 18 units of the string's make-up, 41.9 kOhm
* ----------------------------------------------------------------------------
xrp1    bot rp1 vss minroc_runit
xrp2    rp1 rp2 vss minroc_runit
xrp3    rp2 rp3 vss minroc_runit
xrp4    rp3 rp4 vss minroc_runit
xrp5    rp4 rp5 vss minroc_runit
xrp6    rp5 rp6 vss minroc_runit
xrp7    rp6 rp7 vss minroc_runit
xrp8    rp7 rp8 vss minroc_runit
xrp9    rp8 rp9 vss minroc_runit
xrp10   rp9 rp10 vss minroc_runit
xrp11   rp10 rp11 vss minroc_runit
xrp12   rp11 rp12 vss minroc_runit
xrp13   rp12 rp13 vss minroc_runit
xrp14   rp13 rp14 vss minroc_runit
xrp15   rp14 rp15 vss minroc_runit
xrp16   rp15 rp16 vss minroc_runit
xrp17   rp16 rp17 vss minroc_runit
xrp18   rp17 vss vss minroc_runit

* ----------------------------------------------------------------------------
* V_REF filter, 2 pF
* ----------------------------------------------------------------------------
xcf     vref vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ends minroc_iref
