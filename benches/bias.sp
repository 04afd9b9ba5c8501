minroc_bias testbench: start-up, output currents, ready timing and start-up margin

* ============================================================================
* bias.sp   Bias cell start-up, currents and ready timing
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
vdd      vdd     0       {vdd}
vsense   vdd     vdd_bias 0
ven      en_src  0       pwl(0 0 0.5u 0 0.501u {vdd} 14.5u {vdd} 14.501u 0)
ren      en_src  en      1k

xbias    en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas ip vdd_bias 0 minroc_bias
crdy     rdy     0       20f

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------
vmref    vdd     load_ref 0
vmint    vdd     load_int 0
vmc1     vdd     load_c1  0
vmc2     vdd     load_c2  0
vmcas    vdd     load_cas 0
xlref    ib_ref  ib_ref  load_ref load_ref sky130_fd_pr__pfet_01v8_lvt w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlint    ib_int  ib_int  load_int load_int sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
xlc1     ib_c1   ib_c1   load_c1  load_c1  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
xlc2     ib_c2   ib_c2   load_c2  load_c2  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
xlcas    ib_cas  ib_cas  load_cas load_cas sky130_fd_pr__pfet_01v8_lvt w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The PTAT node is stepped from 0.3 V to 0.2 V and 0.8 V to check the sink's
* compliance. The steps come after ready has risen at every corner, so that
* they do not reach ip_rdy_ua.
vp       p_node  0       pwl(0 0.3 11u 0.3 11.01u 0.2 11.5u 0.2 11.51u 0.8 12u 0.8 12.01u 0.3)
rp       p_node  ip_res  1k
vip      ip_res  ip      0

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
* EN is high for 14 us, over 4.5 us longer than the latest ready seen (9.3 us,
* ss with high passives at -40 C and 1.98 V). The whole oscillator's restart
* is judged by the en_fall bench.
.tran 2n 16u
.meas tran ip_ua          avg   par('1e6*i(vip)')   from=10.5u to=11u
.meas tran ip_low_ua      avg   par('1e6*i(vip)')   from=11.3u to=11.5u
.meas tran ip_high_ua     avg   par('1e6*i(vip)')   from=11.8u to=12u
.meas tran ip_sat_pct     param='100*(ip_high_ua/ip_low_ua - 1)'
.meas tran ib_ref_ua      avg   par('1e6*i(vmref)') from=10.5u to=11u
.meas tran ib_int_ua      avg   par('1e6*i(vmint)') from=10.5u to=11u
.meas tran ib_c1_ua       avg   par('1e6*i(vmc1)')  from=10.5u to=11u
.meas tran ib_c2_ua       avg   par('1e6*i(vmc2)')  from=10.5u to=11u
.meas tran ib_cas_ua      avg   par('1e6*i(vmcas)') from=10.5u to=11u

* Start-up margin in the running state: what the detector (two copies of
* the unit xm1) could sink, against what the pull-up stack gives it.
.param detector_units=2
.save v(rdy) v(en) v(xbias.start) i(vip) i(vsense) i(vmref) i(vmint) i(vmc1) i(vmc2) i(vmcas)
.save @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xpu4.msky130_fd_pr__pfet_01v8[id]
.meas tran unit_a         avg   @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]  from=13.5u to=14.4u
.meas tran pullup_a       avg   @m.xbias.xpu4.msky130_fd_pr__pfet_01v8[id] from=13.5u to=14.4u
.meas tran unit_ua        param='1e6 * abs(unit_a)'
.meas tran pullup_ua      param='1e6 * abs(pullup_a)'
.meas tran start_ratio    param='detector_units * unit_ua / pullup_ua'
.meas tran start_mv       avg   par('1e3*v(xbias.start)') from=13.5u to=14.4u

* Ready times are taken from crossings that the figures use, so a ready that
* never rises or never falls voids the run instead of printing a clipped time.
* A ready that drops while EN is still high gives a negative rdy_fall_ns.
.meas tran rdy_at         when  v(rdy)=0.9          rise=1
.meas tran rdy_us         param='1e6*(rdy_at - 0.5u)'
.meas tran rdy_early_v    max   v(rdy)              from=0.4u  to=1.4u
.meas tran ip_rdy_ua      find  par('1e6*i(vip)')   when v(rdy)=0.9 rise=1
.meas tran idd_ua         avg   par('1e6*i(vsense)') from=13.5u to=14.4u
.meas tran en_fall_at     when  v(en)=0.9           fall=1
.meas tran rdy_fall_at    when  v(rdy)=0.9          fall=1
.meas tran rdy_fall_ns    param='1e9*(rdy_fall_at - en_fall_at)'
.meas tran ip_off_na      avg   par('1e9*i(vip)')   from=15.5u to=15.9u
.meas tran idd_off_na     avg   par('1e9*i(vsense)') from=15.5u to=15.9u

.end
