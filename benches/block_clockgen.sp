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
+ phi1 phi1_b phi2 phi2_b ra ra_b rb rb_b sa sa_b sb sb_b h h_b lpf_bypass lpf_bypass_b valid pd_b vdd_clockgen 0 clockgen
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
xcds aop aon outp outn vcm ra ra_b rb rb_b sa sa_b sb sb_b h h_b vdd 0 cds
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
xwire_h h 0 cparasitic c=30f
xwire_h_b h_b 0 cparasitic c=30f

.save v(clk) v(pd) v(phi1) v(phi2) v(ra) v(rb) v(sa) v(sb) v(h) v(cds_hold) v(lpf_bypass) v(valid) i(vdd_clockgen)

* a 1 ns step limit, because with the 20 ns default the loose charge tolerance moves the slow
* delay nodes by about 1 ns between the two sequences
.tran 20n 23.2u 0 1n

* edge times after the clock rise at 21 us
.meas tran clk_rise_s when v(clk)={vdd/2} rise=1 td=20.9u
.meas tran sa_open_s when v(sa)={vdd/2} fall=1 td=20.9u
.meas tran ra_close_s when v(ra)={vdd/2} rise=1 td=20.9u
.meas tran h_close_s when v(h)={vdd/2} rise=1 td=20.9u
.meas tran h_open_s when v(h)={vdd/2} fall=1 td=20.9u
.meas tran sb_close_s when v(sb)={vdd/2} rise=1 td=20.9u
.meas tran rb_open_s when v(rb)={vdd/2} fall=1 td=20.9u
.meas tran phi2_open_s when v(phi2)={vdd/2} fall=1 td=20.9u
.meas tran phi1_close_s when v(phi1)={vdd/2} rise=1 td=20.9u

* the same after the clock fall at 22 us, and the sample opening at the next rise
.meas tran clk_fall_s when v(clk)={vdd/2} fall=1 td=21.9u
.meas tran sb_open_s when v(sb)={vdd/2} fall=1 td=21.9u
.meas tran rb_close_s when v(rb)={vdd/2} rise=1 td=21.9u
.meas tran sa_close_s when v(sa)={vdd/2} rise=1 td=21.9u
.meas tran ra_open_s when v(ra)={vdd/2} fall=1 td=21.9u
.meas tran phi1_open_s when v(phi1)={vdd/2} fall=1 td=21.9u
.meas tran phi2_close_s when v(phi2)={vdd/2} rise=1 td=21.9u
.meas tran clk_next_rise_s when v(clk)={vdd/2} rise=1 td=22.9u
.meas tran sa_next_open_s when v(sa)={vdd/2} fall=1 td=22.9u

* non-overlap, both phases below mid-rail
.meas tran gap_phi2_phi1_s trig v(phi2) val={vdd/2} fall=1 td=20.9u targ v(phi1) val={vdd/2} rise=1 td=20.9u
.meas tran gap_phi1_phi2_s trig v(phi1) val={vdd/2} fall=1 td=21.9u targ v(phi2) val={vdd/2} rise=1 td=21.9u

* rise sequence
.meas tran sa_open_ns param='(sa_open_s - clk_rise_s) * 1e9'
.meas tran gap_sa_ra_ns param='(ra_close_s - sa_open_s) * 1e9'
.meas tran gap_sa_h_ns param='(h_close_s - sa_open_s) * 1e9'
.meas tran h_width_ns param='(h_open_s - h_close_s) * 1e9'
.meas tran gap_h_sb_ns param='(sb_close_s - h_open_s) * 1e9'
.meas tran sb_close_ns param='(sb_close_s - clk_rise_s) * 1e9'
.meas tran gap_sb_close_rb_open_ns param='(rb_open_s - sb_close_s) * 1e9'
.meas tran gap_ra_rb_ns param='(rb_open_s - ra_close_s) * 1e9'
.meas tran rb_open_ns param='(rb_open_s - clk_rise_s) * 1e9'
.meas tran gap_rb_phi2_ns param='(phi2_open_s - rb_open_s) * 1e9'
.meas tran gap_phi2_phi1_ns param='gap_phi2_phi1_s * 1e9'

* fall sequence
.meas tran sb_open_ns param='(sb_open_s - clk_fall_s) * 1e9'
.meas tran gap_sb_rb_ns param='(rb_close_s - sb_open_s) * 1e9'
.meas tran gap_rb_sa_ns param='(sa_close_s - rb_close_s) * 1e9'
.meas tran sa_close_ns param='(sa_close_s - clk_fall_s) * 1e9'
.meas tran gap_sa_close_ra_open_ns param='(ra_open_s - sa_close_s) * 1e9'
.meas tran gap_rb_ra_ns param='(ra_open_s - rb_close_s) * 1e9'
.meas tran ra_open_ns param='(ra_open_s - clk_fall_s) * 1e9'
.meas tran gap_ra_phi1_ns param='(phi1_open_s - ra_open_s) * 1e9'
.meas tran gap_phi1_phi2_ns param='gap_phi1_phi2_s * 1e9'

* the two sequences against each other, rise less fall
.meas tran sample_open_diff_ns param='sa_open_ns - sb_open_ns'
.meas tran reset_close_diff_ns param='(ra_close_s - clk_rise_s - rb_close_s + clk_fall_s) * 1e9'
.meas tran sample_close_diff_ns param='sb_close_ns - sa_close_ns'
.meas tran reset_open_diff_ns param='rb_open_ns - ra_open_ns'
.meas tran phase_swap_diff_ns param='(phi1_close_s - clk_rise_s - phi2_close_s + clk_fall_s) * 1e9'

* read windows, reset opening to sample opening, path a less path b
.meas tran window_a_ns param='(sa_next_open_s - ra_open_s) * 1e9'
.meas tran window_b_ns param='(sb_open_s - rb_open_s) * 1e9'
.meas tran window_diff_ns param='window_a_ns - window_b_ns'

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

* ra and rb parked closed under cds_hold while the samples, h and the phases keep running
.meas tran ra_parked_min_v min v(ra) from={release + 0.5u} to={release + 3.5u}
.meas tran rb_parked_min_v min v(rb) from={release + 0.5u} to={release + 3.5u}
.meas tran h_under_hold_max_v max v(h) from={release + 0.5u} to={release + 3.5u}
.meas tran sa_under_hold_min_v min v(sa) from={release + 0.5u} to={release + 3.5u}
.meas tran sb_under_hold_min_v min v(sb) from={release + 0.5u} to={release + 3.5u}
.meas tran phi1_under_hold_min_v min v(phi1) from={release + 0.5u} to={release + 3.5u}

* parked levels in power-down
.meas tran pd_ra_min_v min v(ra) from=2.2u to=2.95u
.meas tran pd_rb_min_v min v(rb) from=2.2u to=2.95u
.meas tran pd_sa_min_v min v(sa) from=2.2u to=2.95u
.meas tran pd_sb_min_v min v(sb) from=2.2u to=2.95u
.meas tran pd_h_max_v max v(h) from=2.2u to=2.95u
.meas tran pd_phi1_min_v min v(phi1) from=2.2u to=2.95u
.meas tran pd_phi2_max_v max v(phi2) from=2.2u to=2.95u

* clock generator supply in power-down, clock running, supply settled
.meas tran powerdown_current_a avg i(vdd_clockgen) from=2.2u to=2.95u
.meas tran powerdown_current_na param='-powerdown_current_a * 1e9'
* clock generator supply when active, two whole periods after valid
.meas tran active_current_a avg i(vdd_clockgen) from=20.2u to=22.2u
.meas tran active_current_ua param='-active_current_a * 1e6'
.end
