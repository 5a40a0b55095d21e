.subckt clockgen clk pd seq_cds_hold seq_lpf_bypass seq_valid seq_clk seq_rst_n vdd_dig
+ phi1 phi1_b phi2 phi2_b ra ra_b rb rb_b sa sa_b sb sb_b q q_b h h_b lpf_bypass lpf_bypass_b valid pd_b vdd vss

* in power-down the logic rests in its state after a clock rise, with the clock seen high, ra and rb
* closed and q closed; most gates then sit stacked off (nand inputs low, nor inputs high)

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
xholdb hold_b seq_cds_hold dig_low vdd vss sg13g2_nor2_1
xhold hold hold_b hold_b vdd vss sg13g2_nand2_1

* clock gate and pre-hold reset
xclkb clk_b clk pd vdd vss sg13g2_nor2_1
xq q clk_b ra_b vdd vss sg13g2_nor2_2
xqb q_b q q vdd vss sg13g2_nor2_2

* start of each edge's sequence, after q has opened at the fall
xedge edge clk_b q_b vdd vss sg13g2_nand2_1
xedge_pd edge_late_b edge vdd vdd sg13_lv_pmos w=0.15u l=1.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ slow both ways, keeps sb at least 1 ns after q
xedge_nd edge_late_b edge vss vss sg13_lv_nmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ see xedge_pd
xrun run edge_late_b phi1 vdd vss sg13g2_xnor2_1

* sample slot
xr1 run slow1 vss rhigh w=0.5u l=38u  $ sets the sample width with xc1
xc1 slow1 vss cap_cmim w=12u l=12u  $ sets the sample width with xr1
xsense1_n done1_b slow1 sense_foot vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long nmos has the low threshold that tracks the rhigh spread
xsense1_p done1_b slow1 vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak against xsense1_n
* long nmos leak more than short ones in this kit, so the shared footer cuts both senses off in power-down
xsense_f sense_foot pd_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdone1 done1 done1_b done1_b vdd vss sg13g2_nor2_1

xsampleb sample_b run done1_b vdd vss sg13g2_nand2_1
xsample sample sample_b sample_b vdd vss sg13g2_nor2_1
xsab sa_b clk sample vdd vss sg13g2_nand2_2
xsa sa sa_b sa_b vdd vss sg13g2_nor2_2
xsbb sb_b clk_b sample vdd vss sg13g2_nand2_2
xsb sb sb_b sb_b vdd vss sg13g2_nor2_2

* hold slot at the rise, idle slot at the fall
xr2 done1 slow2 vss rhigh w=0.5u l=52u  $ sets the h width with xc2
xc2 slow2 vss cap_cmim w=12u l=12u  $ sets the h width with xr2
xsense2_n done2_b slow2 sense_foot vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as xsense1_n
xsense2_p done2_b slow2 vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as xsense1_p

xhb h_b clk done1 sa_b done2_b vdd vss sg13g2_nand4_1
xh h h_b h_b vdd vss sg13g2_nor2_2

* reset swap, make before break
xswap swap done2_b h vdd vss sg13g2_nor2_1
* the phase input of the target reads high in power-down, which parks the phases and the resets
xphi1pd phi1_pd phi1_b pd_b vdd vss sg13g2_nand2_1
xtarget target phi1_pd clk swap vdd vss sg13g2_mux2_1
xtargetb target_b target target vdd vss sg13g2_nor2_1
xra ra target_b rb hold_b vdd vss sg13g2_nand3_1
xrab ra_b ra ra vdd vss sg13g2_nor2_2
xrb rb target ra hold_b vdd vss sg13g2_nand3_1
xrbb rb_b rb rb vdd vss sg13g2_nor2_2

* chopper phases, each closes only after the other has been open for the non-overlap
* ra and rb stay closed under cds_hold, so the target steps the phases there instead
xtarget1 target1 target_b hold vdd vss sg13g2_nand2_1
xtarget2 target2 target hold vdd vss sg13g2_nand2_1
xlate2_p phi2_late_b phi2 vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ slow rise sets the non-overlap
xlate2_n phi2_late_b phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xphi1b phi1_b ra phi2_late_b target1 vdd vss sg13g2_nand3_1
xphi1 phi1 phi1_b phi1_b vdd vss sg13g2_nand2_2
xlate1_p phi1_late_b phi1 vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ as xlate2_p
xlate1_n phi1_late_b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xphi2b phi2_b rb phi1_late_b target2 vdd vss sg13g2_nand3_1
xphi2 phi2 phi2_b phi2_b vdd vss sg13g2_nor2_2

* the sequencer runs on a copy of phi1, parked high in power-down, so its outputs move only after the hold transfer
xseqclk seq_clk phi1_b phi1_b vdd vss sg13g2_nand2_1
.ends
