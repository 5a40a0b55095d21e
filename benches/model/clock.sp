fosse-chop model fit: clock phases
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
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

* the sequencer's outputs from kit buffers on its own rail: the reset and the bypass end at 4.5 us
vseq_hold seq_hold_source 0 pwl(0 0 2u {vdd} 4.5u {vdd} 4.5001u 0)
vseq_bypass seq_bypass_source 0 pwl(0 0 2u {vdd} 4.5u {vdd} 4.5001u 0)
vseq_valid seq_valid_source 0 0
xseq_hold cds_hold seq_hold_source vdd_dig 0 sg13g2_buf_1
xseq_bypass lpf_bypass_seq seq_bypass_source vdd_dig 0 sg13g2_buf_1
xseq_valid valid_seq seq_valid_source vdd_dig 0 sg13g2_buf_1
xseq_clk_load clk_seq_load clk_seq vdd_dig 0 sg13g2_buf_1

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

.save v(clk) v(phi1) v(phi2) v(r) v(h)
.tran 20n 6.5u

* edges after the clock rise at 5 us and the clock fall at 6 us, once R switches
.meas tran clk_rise_s when v(clk)={vdd/2} rise=1 td=4.9u
.meas tran clk_fall_s when v(clk)={vdd/2} fall=1 td=5.9u
.meas tran h_close_s when v(h)={vdd/2} rise=1 td=4.9u
.meas tran h_open_s when v(h)={vdd/2} fall=1 td=4.9u
.meas tran phi2_open_s when v(phi2)={vdd/2} fall=1 td=4.9u
.meas tran phi1_close_s when v(phi1)={vdd/2} rise=1 td=4.9u
.meas tran r_close_s when v(r)={vdd/2} rise=1 td=4.9u
.meas tran r_open_s when v(r)={vdd/2} fall=1 td=5.9u
.meas tran phi1_open_s when v(phi1)={vdd/2} fall=1 td=5.9u
.meas tran phi2_close_s when v(phi2)={vdd/2} rise=1 td=5.9u

.end
