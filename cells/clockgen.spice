.subckt clockgen clk pd seq_cds_hold seq_lpf_bypass seq_valid seq_clk seq_rst_n vdd_dig
+ phi1 phi1_b phi2 phi2_b ra ra_b rb rb_b sa sa_b sb sb_b q q_b h h_b lpf_bypass lpf_bypass_b valid pd_b vdd vss

* in power-down the clock is seen high, so the logic rests as after a clock rise with ra, rb, q and
* phi1 closed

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

* clock gate
xclkb clk_b clk pd vdd vss sg13g2_nor2_1
xc c clk_b vdd vss sg13g2_inv_1

* two delayed copies of the clock
* each edge of c reaches d1 after the sample slot and d2 after the hold slot, one rc and one buffer each
xr1 c s1 vss rhigh w=0.5u l=16u  $ sample slot near 12 ns with xc1
xc1 s1 vss cap_cmim w=14u l=14u  $ 0.29 pf
xd1 d1 s1 vdd vss sg13g2_buf_1
xr2 d1 s2 vss rhigh w=0.5u l=20u  $ hold slot near 15 ns with xc2
xc2 s2 vss cap_cmim w=14u l=14u  $ matches xc1
xd2 d2 s2 vdd vss sg13g2_buf_1

* slots after every edge
xslot1 slot1 c d1 vdd vss sg13g2_xor2_1
xslot2 slot2 d1 d2 vdd vss sg13g2_xor2_1

* samples, path a at the rise and path b at the fall once q has opened
xsab sa_b slot1 c vdd vss sg13g2_nand2_1
xsa sa sa_b vdd vss sg13g2_inv_2
xsbb sb_b slot1 clk_b q_b vdd vss sg13g2_nand3_1
xsb sb sb_b vdd vss sg13g2_inv_2

* transfer at the rise once sa has opened; the fall has an idle slot of the same length
xhb h_b slot2 c sa_b vdd vss sg13g2_nand3_1
xh h h_b vdd vss sg13g2_inv_2

* reset target, after the hold slot and after h has opened
xtb t_b d2 h_b vdd vss sg13g2_nand2_1
xt t t_b vdd vss sg13g2_inv_1

* resets, make before break, both closed under cds_hold and in power-down
xra ra t_b rb hold_b vdd vss sg13g2_nand3_1
xrab ra_b ra vdd vss sg13g2_inv_2
xrb rb t ra hold_b vdd vss sg13g2_nand3_1
xrbb rb_b rb vdd vss sg13g2_inv_2

* pre-hold reset, closed from the reset swap at the rise to the fall
xqb q_b c t vdd vss sg13g2_nand2_1
xq q q_b vdd vss sg13g2_inv_2

* chopper phases
* each phase closes once the resets have swapped and the other phase has been open for the
* non-overlap; under cds_hold both resets are closed, so the target steps the phases instead
xwant1b want1_b ra rb_b hold t vdd vss sg13g2_a22oi_1
xwant1 want1 want1_b vdd vss sg13g2_inv_1
xwant2b want2_b rb ra_b hold t_b vdd vss sg13g2_a22oi_1
xwant2 want2 want2_b vdd vss sg13g2_inv_1
xphi1b phi1_b want1 late2_b vdd vss sg13g2_nand2_1
xphi1 phi1 phi1_b vdd vss sg13g2_inv_2
xphi2b phi2_b want2 late1_b vdd vss sg13g2_nand2_1
xphi2 phi2 phi2_b vdd vss sg13g2_inv_2
xlate1_p late1_b phi1 vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ slow rise sets the non-overlap
xlate1_n late1_b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ fast fall
xlate2_p late2_b phi2 vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ as xlate1_p
xlate2_n late2_b phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as xlate1_n

* the sequencer runs on the gated clock, parked high in power-down; clocked from a phase line, its
* flip-flops switched at the same instant as the phase logic and ngspice stopped with "timestep too small"
xseqclk seq_clk c vdd vss sg13g2_buf_1
.ends
