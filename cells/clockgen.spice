.subckt clockgen clk pd seq_cds_hold seq_lpf_bypass seq_valid seq_clk seq_rst_n vdd_dig
+ phi1 phi1_b phi2 phi2_b r r_b h h_b lpf_bypass lpf_bypass_b valid pd_b vdd vss

* every gate sits in its stacked-off state in power-down: nand inputs low, nor inputs high

* gated rail
xhead1 head_mid pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ min length, stacked for off current
xhead2 vdd_dig pd head_mid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same as xhead1

* power-down and reset release
xpdb pd_b pd pd vdd vss sg13g2_nor2_1
* the sequencer's own lpf_bypass (high in reset) tells that vdd_dig and its outputs are up, and seq_rst_n latches it
xdigup dig_low seq_lpf_bypass seq_rst_n pd_b vdd vss sg13g2_o21ai_1
xrst seq_rst_n pd dig_low vdd vss sg13g2_nor2_1

* clock gate
xclkb clk_b clk pd vdd vss sg13g2_nor2_1

* isolation clamps
xvalidb valid_b seq_valid seq_rst_n vdd vss sg13g2_nand2_1
xvalid valid valid_b pd vdd vss sg13g2_nor2_1
xlpfb lpf_bypass_b seq_lpf_bypass dig_low vdd vss sg13g2_nor2_1
xlpf lpf_bypass lpf_bypass_b pd_b vdd vss sg13g2_nand2_1
xholdb hold_b seq_cds_hold dig_low vdd vss sg13g2_nor2_1

* hold pulse one-shot
xrc clk_b slow vss rhigh w=0.5u l=20.5u  $ sets t_h with xcrc
xcrc slow vss cap_cmim w=8u l=8u  $ sets t_h with xrc
xrst_rc slow phi2 clk_b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ recharges slow at clk fall
xsense_n done slow sense_foot vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long nmos has the low threshold that tracks the rhigh spread
xsense_f sense_foot pd_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long nmos leak more than short ones in this kit, so the footer cuts xsense_n off in power-down
xsense_p done slow vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak against xsense_n
* two slow stages after the sense hold phi1 off for t_no once phi2 has opened
xlate_pa late_a done vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ fast rise at clk fall
xlate_na late_a done vss vss sg13_lv_nmos w=0.15u l=6u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ slow fall, about 2 ns
xlate_pb late_b late_a vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ restores the edge between the slow stages
xlate_nb late_b late_a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ fast fall at clk fall, min length for leakage
xlate_pc late late_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ fast rise at clk fall
xlate_nc late late_b vss vss sg13_lv_nmos w=0.15u l=6u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ slow fall, about 2 ns

xh h clk_b done pd vdd vss sg13g2_nor3_2
xhb h_b h h vdd vss sg13g2_nand2_2

* chopper phases
xphi2 phi2 done h_b phi1 vdd vss sg13g2_a21oi_2
xphi2b phi2_b phi2 phi2 vdd vss sg13g2_nand2_2
xropen r_open r hold_b vdd vss sg13g2_nand2_1
xphi1i phi1_i phi2 late r_open vdd vss sg13g2_o21ai_1
xphi1b phi1_b phi1_i phi1_i vdd vss sg13g2_nor2_2
xphi1 phi1 phi1_b phi1_b vdd vss sg13g2_nand2_2

* the sequencer runs on a copy of phi1, parked high in power-down, so its outputs move only after the hold transfer
xseqclk seq_clk phi1_b phi1_b vdd vss sg13g2_nand2_1

* reset switch
xr r clk_b phi1_b hold_b vdd vss sg13g2_o21ai_1
xrb r_b r r vdd vss sg13g2_nor2_2
.ends
