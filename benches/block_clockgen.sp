fosse-chop clock generator and sequencer bench
.param release=3.02u

* supplies ramp over 2 us with pd high, as in the channel benches
vdd vdd 0 pwl(0 0 2u {vdd})
vdd_clockgen vdd_clockgen 0 pwl(0 0 2u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 2u {vdd})
vicm vicm_node 0 pwl(0 0 2u {vicm})

* clock and power-down through kit buffers; pd is released just after a clock rise
vclk clk_source 0 pulse(0 {vdd} 1u 100p 100p 999.9n 2u)
xclk_buffer clk clk_source vdd_bench 0 sg13g2_buf_2
vpd pd_source 0 pwl(0 0 2u {vdd} {release} {vdd} {release + 100p} 0)
xpd_buffer pd pd_source vdd_bench 0 sg13g2_buf_2

xdut clk pd cds_hold lpf_bypass_seq valid_seq clk_seq rst_n vdd_dig
+ phi1 phi1_b phi2 phi2_b ra ra_b rb rb_b sa sa_b sb sb_b q q_b h h_b lpf_bypass lpf_bypass_b valid pd_b vdd_clockgen 0 clockgen
xsequencer clk_seq rst_n cds_hold lpf_bypass_seq valid_seq vdd_dig 0 sequencer

* next stages: chopper on the shunt inputs, cds on a quiet amplifier output and a vcm divider
rsource_p vicm_node inp 100
rsource_n vicm_node inn 100
xchopper inp inn ap an phi1 phi1_b phi2 phi2_b vdd 0 chopper
xwire_ap ap 0 cparasitic c=15f
xwire_an an 0 cparasitic c=15f
xrtop vdd vcm 0 rhigh w=1u l=36u
xrbot vcm 0 0 rhigh w=1u l=36u
xcvcm vcm 0 cap_cmim w=57.7u l=57.7u
xraop vcm aop 0 rhigh w=1u l=73u
xraon vcm aon 0 rhigh w=1u l=73u
xcl_p aop 0 cap_cmim w=42.43u l=42.43u
xcl_n aon 0 cap_cmim w=42.43u l=42.43u
xcds aop aon outp outn vcm ra ra_b rb rb_b sa sa_b sb sb_b q q_b h h_b vdd 0 cds
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u

* wire loads of the top level
xwire_phi1 phi1 0 cparasitic c=40f
xwire_phi1_b phi1_b 0 cparasitic c=40f
xwire_phi2 phi2 0 cparasitic c=40f
xwire_phi2_b phi2_b 0 cparasitic c=40f
xwire_ra ra 0 cparasitic c=30f
xwire_ra_b ra_b 0 cparasitic c=30f
xwire_rb rb 0 cparasitic c=30f
xwire_rb_b rb_b 0 cparasitic c=30f
xwire_sa sa 0 cparasitic c=30f
xwire_sa_b sa_b 0 cparasitic c=30f
xwire_sb sb 0 cparasitic c=30f
xwire_sb_b sb_b 0 cparasitic c=30f
xwire_q q 0 cparasitic c=30f
xwire_q_b q_b 0 cparasitic c=30f
xwire_h h 0 cparasitic c=30f
xwire_h_b h_b 0 cparasitic c=30f

.save v(clk) v(pd) v(phi1) v(phi2) v(ra) v(rb) v(sa) v(sb) v(q) v(h) v(cds_hold) v(lpf_bypass) v(valid) i(vdd_clockgen)
* the default charge tolerance stops the run with a timestep failure at the reset swap

.tran 20n 22.5u

* the clock rise at 21 us, after valid
.meas tran clk_rise_s when v(clk)={vdd/2} rise=1 td=20.9u
.meas tran sa_width_s trig v(sa) val={vdd/2} rise=1 td=20.9u targ v(sa) val={vdd/2} fall=1 td=20.9u
.meas tran gap_sa_h_s trig v(sa) val={vdd/2} fall=1 td=20.9u targ v(h) val={vdd/2} rise=1 td=20.9u
.meas tran h_width_s trig v(h) val={vdd/2} rise=1 td=20.9u targ v(h) val={vdd/2} fall=1 td=20.9u
.meas tran gap_h_ra_s trig v(h) val={vdd/2} fall=1 td=20.9u targ v(ra) val={vdd/2} rise=1 td=20.9u
.meas tran gap_ra_rb_s trig v(ra) val={vdd/2} rise=1 td=20.9u targ v(rb) val={vdd/2} fall=1 td=20.9u
.meas tran gap_rb_phi2_s trig v(rb) val={vdd/2} fall=1 td=20.9u targ v(phi2) val={vdd/2} fall=1 td=20.9u
.meas tran gap_phi2_phi1_s trig v(phi2) val={vdd/2} fall=1 td=20.9u targ v(phi1) val={vdd/2} rise=1 td=20.9u
.meas tran gap_h_q_s trig v(h) val={vdd/2} fall=1 td=20.9u targ v(q) val={vdd/2} rise=1 td=20.9u
.meas tran sa_end_s when v(sa)={vdd/2} fall=1 td=20.9u
.meas tran rb_open_s when v(rb)={vdd/2} fall=1 td=20.9u

* the clock fall at 22 us
.meas tran clk_fall_s when v(clk)={vdd/2} fall=1 td=21.9u
.meas tran gap_q_sb_s trig v(q) val={vdd/2} fall=1 td=21.9u targ v(sb) val={vdd/2} rise=1 td=21.9u
.meas tran sb_width_s trig v(sb) val={vdd/2} rise=1 td=21.9u targ v(sb) val={vdd/2} fall=1 td=21.9u
.meas tran gap_sb_rb_s trig v(sb) val={vdd/2} fall=1 td=21.9u targ v(rb) val={vdd/2} rise=1 td=21.9u
.meas tran gap_rb_ra_s trig v(rb) val={vdd/2} rise=1 td=21.9u targ v(ra) val={vdd/2} fall=1 td=21.9u
.meas tran gap_ra_phi1_s trig v(ra) val={vdd/2} fall=1 td=21.9u targ v(phi1) val={vdd/2} fall=1 td=21.9u
.meas tran gap_phi1_phi2_s trig v(phi1) val={vdd/2} fall=1 td=21.9u targ v(phi2) val={vdd/2} rise=1 td=21.9u
.meas tran sb_end_s when v(sb)={vdd/2} fall=1 td=21.9u
.meas tran ra_open_s when v(ra)={vdd/2} fall=1 td=21.9u

.meas tran sa_width_ns param='sa_width_s * 1e9'
.meas tran gap_sa_h_ns param='gap_sa_h_s * 1e9'
.meas tran h_width_ns param='h_width_s * 1e9'
.meas tran gap_h_ra_ns param='gap_h_ra_s * 1e9'
.meas tran gap_ra_rb_ns param='gap_ra_rb_s * 1e9'
.meas tran gap_rb_phi2_ns param='gap_rb_phi2_s * 1e9'
.meas tran gap_phi2_phi1_ns param='gap_phi2_phi1_s * 1e9'
.meas tran gap_h_q_ns param='gap_h_q_s * 1e9'
.meas tran gap_q_sb_ns param='gap_q_sb_s * 1e9'
.meas tran sb_width_ns param='sb_width_s * 1e9'
.meas tran gap_sb_rb_ns param='gap_sb_rb_s * 1e9'
.meas tran gap_rb_ra_ns param='gap_rb_ra_s * 1e9'
.meas tran gap_ra_phi1_ns param='gap_ra_phi1_s * 1e9'
.meas tran gap_phi1_phi2_ns param='gap_phi1_phi2_s * 1e9'

* equal read windows: reset opening and sample end after each clock edge
.meas tran reset_open_diff_ns param='((rb_open_s - clk_rise_s) - (ra_open_s - clk_fall_s)) * 1e9'
.meas tran sample_end_diff_ns param='((sb_end_s - clk_fall_s) - (sa_end_s - clk_rise_s)) * 1e9'

* sequencer outputs after release, and in clock periods from the end of the cds reset
.meas tran cds_hold_s when v(cds_hold)={vdd/2} fall=1 td={release}
.meas tran lpf_bypass_s when v(lpf_bypass)={vdd/2} fall=1 td={release}
.meas tran valid_s when v(valid)={vdd/2} rise=1 td={release}
.meas tran cds_hold_us param='cds_hold_s * 1e6'
.meas tran lpf_bypass_us param='lpf_bypass_s * 1e6'
.meas tran valid_us param='valid_s * 1e6'
.meas tran hold_clocks param='(cds_hold_s - release) / 2u'
.meas tran bypass_clocks param='(lpf_bypass_s - cds_hold_s) / 2u'
.meas tran valid_clocks param='(valid_s - cds_hold_s) / 2u'

* ra and rb parked closed under cds_hold while sa and h keep running
.meas tran ra_parked_min_v min v(ra) from={release + 0.5u} to={release + 3.5u}
.meas tran rb_parked_min_v min v(rb) from={release + 0.5u} to={release + 3.5u}
.meas tran h_under_hold_max_v max v(h) from={release + 0.5u} to={release + 3.5u}
.meas tran sa_under_hold_max_v max v(sa) from={release + 0.5u} to={release + 3.5u}

* clock generator supply in power-down, clock running, supply settled
.meas tran powerdown_current_a avg i(vdd_clockgen) from=2.2u to=2.95u
.meas tran powerdown_current_na param='-powerdown_current_a * 1e9'
* clock generator supply when active, two whole periods after valid
.meas tran active_current_a avg i(vdd_clockgen) from=20.2u to=22.2u
.meas tran active_current_ua param='-active_current_a * 1e6'
.end
