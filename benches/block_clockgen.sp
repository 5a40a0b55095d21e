fosse-chop clock generator and sequencer bench
.param release=3.02u

* supplies ramp over 2 us with pd high, as in the channel benches
vdd vdd 0 pwl(0 0 2u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 2u {vdd})
vicm vicm_node 0 pwl(0 0 2u {vicm})

* clock and power-down through kit buffers; pd is released just after a clock rise
vclk clk_source 0 pulse(0 {vdd} 1u 100p 100p 999.9n 2u)
xclk_buffer clk clk_source vdd_bench 0 sg13g2_buf_2
vpd pd_source 0 pwl(0 0 2u {vdd} {release} {vdd} {release + 100p} 0)
xpd_buffer pd pd_source vdd_bench 0 sg13g2_buf_2

xdut clk pd cds_hold lpf_bypass_seq valid_seq clk_seq rst_n vdd_dig phi1 phi1_b phi2 phi2_b r r_b h h_b
+ lpf_bypass lpf_bypass_b valid pd_b vdd 0 clockgen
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
xcds aop aon outp outn vcm r r_b h h_b vdd 0 cds
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u

* wire loads of the top level
xwire_phi1 phi1 0 cparasitic c=40f
xwire_phi1_b phi1_b 0 cparasitic c=40f
xwire_phi2 phi2 0 cparasitic c=40f
xwire_phi2_b phi2_b 0 cparasitic c=40f
xwire_r r 0 cparasitic c=30f
xwire_r_b r_b 0 cparasitic c=30f
xwire_h h 0 cparasitic c=30f
xwire_h_b h_b 0 cparasitic c=30f

.save v(clk) v(pd) v(phi1) v(phi2) v(r) v(h) v(cds_hold) v(lpf_bypass) v(valid)
.tran 20n 22.5u

* phases at the clock rise at 21 us and the clock fall at 22 us, after valid
.meas tran h_width_s trig v(h) val={vdd/2} rise=1 td=20.9u targ v(h) val={vdd/2} fall=1 td=20.9u
.meas tran gap_h_phi2_s trig v(h) val={vdd/2} fall=1 td=20.9u targ v(phi2) val={vdd/2} fall=1 td=20.9u
.meas tran gap_phi2_phi1_s trig v(phi2) val={vdd/2} fall=1 td=20.9u targ v(phi1) val={vdd/2} rise=1 td=20.9u
.meas tran gap_phi1_r_s trig v(phi1) val={vdd/2} rise=1 td=20.9u targ v(r) val={vdd/2} rise=1 td=20.9u
.meas tran gap_r_phi1_s trig v(r) val={vdd/2} fall=1 td=21.9u targ v(phi1) val={vdd/2} fall=1 td=21.9u
.meas tran gap_phi1_phi2_s trig v(phi1) val={vdd/2} fall=1 td=21.9u targ v(phi2) val={vdd/2} rise=1 td=21.9u
.meas tran h_width_ns param='h_width_s * 1e9'
.meas tran gap_h_phi2_ns param='gap_h_phi2_s * 1e9'
.meas tran gap_phi2_phi1_ns param='gap_phi2_phi1_s * 1e9'
.meas tran gap_phi1_r_ns param='gap_phi1_r_s * 1e9'
.meas tran gap_r_phi1_ns param='gap_r_phi1_s * 1e9'
.meas tran gap_phi1_phi2_ns param='gap_phi1_phi2_s * 1e9'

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

* R parked closed under cds_hold, through the synchroniser's two clocks
.meas tran r_parked_min_v min v(r) from={release + 0.5u} to={release + 3.5u}
.end
