.subckt clockgen clk pd seq_cds_hold seq_lpf_bypass seq_valid seq_clk seq_rst_n vdd_dig
+ phi1 phi1_b phi2 phi2_b ra ra_b rb rb_b sa sa_b sb sb_b h h_b lpf_bypass lpf_bypass_b valid pd_b vdd vss

* in power-down the gated clock rests high, ra, rb, sa and sb are closed and phi1 is closed

* gated rail
xhead1 head_mid pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ min length, stacked for off current
xhead2 vdd_dig pd head_mid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same as xhead1

* power-down and reset release
xpdb pd_b pd pd vdd vss sg13g2_nor2_1
* the sequencer's own lpf_bypass (high in reset) tells that vdd_dig and its outputs are up, and seq_rst_n latches it
xdigup dig_low seq_lpf_bypass seq_rst_n pd_b vdd vss sg13g2_o21ai_1
xrst seq_rst_n pd dig_low vdd vss sg13g2_nor2_1

* isolation clamps
xvalidb valid_b seq_valid seq_rst_n vdd vss sg13g2_nand2_1
xvalid valid valid_b pd vdd vss sg13g2_nor2_1
xlpfb lpf_bypass_b seq_lpf_bypass dig_low vdd vss sg13g2_nor2_1
xlpf lpf_bypass lpf_bypass_b pd_b vdd vss sg13g2_nand2_1
xhold hold seq_cds_hold dig_low vdd vss sg13g2_or2_1

* clock gate
xclkb c_b clk pd vdd vss sg13g2_nor2_1
xc c c_b vdd vss sg13g2_inv_1

* delay chains
* chain a follows c and times the fall, chain b follows c_b and times the rise, so every timed
* edge comes from a falling chain input and the two sequences match by construction
* each rc node drives a single inverter, and the next gate squares its output up
xra1 c a1_rc vss rhigh w=0.5u l=36u  $ h and idle slot near 14 ns
xca1 a1_rc vss cap_cmim w=10u l=10u  $ small caps and long resistors for low supply current
xia1 a1 a1_rc vdd vss sg13g2_inv_1
xra2 a1 a2_rc vss rhigh w=0.5u l=16u  $ sample closes near 22 ns
xca2 a2_rc vss cap_cmim w=10u l=10u  $ as xca1
xia2 a2 a2_rc vdd vss sg13g2_inv_1
xra3 a2 a3_rc vss rhigh w=0.5u l=104u  $ reset opens near 90 ns, so still 50 ns after the other reset closed at fast_hot
xca3 a3_rc vss cap_cmim w=14u l=14u
xia3 a3 a3_rc vdd vss sg13g2_inv_1

xrb1 c_b b1_rc vss rhigh w=0.5u l=36u  $ matches xra1
xcb1 b1_rc vss cap_cmim w=10u l=10u  $ matches xca1
xib1 b1 b1_rc vdd vss sg13g2_inv_1
xrb2 b1 b2_rc vss rhigh w=0.5u l=16u  $ matches xra2
xcb2 b2_rc vss cap_cmim w=10u l=10u  $ matches xca2
xib2 b2 b2_rc vdd vss sg13g2_inv_1
xrb3 b2 b3_rc vss rhigh w=0.5u l=104u  $ matches xra3
xcb3 b3_rc vss cap_cmim w=14u l=14u  $ matches xca3
xib3 b3 b3_rc vdd vss sg13g2_inv_1

* samples, closed in power-down
xsa sa c a2 pd_b vdd vss sg13g2_o21ai_1
xsab sa_b sa vdd vss sg13g2_inv_2
xsb sb c_b b2 pd_b vdd vss sg13g2_o21ai_1
xsbb sb_b sb vdd vss sg13g2_inv_2

* transfer at the rise once sa has opened
xhb h_b b1 c sa_b vdd vss sg13g2_nand3b_1
xh h h_b vdd vss sg13g2_inv_2

* resets, each closing once its sample has opened and opening at the end of its chain
xwanta want_a c_b sa a3 vdd vss sg13g2_o21ai_1
xwantb want_b c sb b3 vdd vss sg13g2_o21ai_1
xrab ra_b want_a hold vdd vss sg13g2_nor2_1
xra ra ra_b vdd vss sg13g2_inv_2
xrbb rb_b want_b hold vdd vss sg13g2_nor2_1
xrb rb rb_b vdd vss sg13g2_inv_2

* chopper phases
* each phase closes once the other reset has opened and the other phase has been open for the
* non-overlap; under cds_hold both resets stay closed, so the phases follow want_a and want_b
xrarun ra_run ra_b hold vdd vss sg13g2_nor2_1
xrbrun rb_run rb_b hold vdd vss sg13g2_nor2_1
xphi1b phi1_b want_a ra_run late2_b vdd vss sg13g2_o21ai_1
xphi1 phi1 phi1_b vdd vss sg13g2_inv_2
xphi2b phi2_b want_b rb_run late1_b vdd vss sg13g2_o21ai_1
xphi2 phi2 phi2_b vdd vss sg13g2_inv_2
xlate1_p late1_b phi1 vdd vdd sg13_lv_pmos w=0.15u l=2.4u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ slow rise sets the non-overlap, 2 ns at fast_hot
xlate1_n late1_b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ fast fall
xlate2_p late2_b phi2 vdd vdd sg13_lv_pmos w=0.15u l=2.4u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ as xlate1_p
xlate2_n late2_b phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as xlate1_n

* the sequencer runs on the gated clock, parked high in power-down
xseqclk seq_clk c vdd vss sg13g2_buf_1
.ends
