fosse-chop kit cell leakage bench
* each kit cell of clockgen in its power-down input state, and each cell type of the sequencer
* at full supply (it sits behind the header in power-down); one supply source a cell
vhigh high 0 {vdd}
vlow low 0 0

vsupply_xpdb supply_xpdb 0 {vdd}
xxpdb xpdb_y high high supply_xpdb 0 sg13g2_nor2_1
vsupply_xdigup supply_xdigup 0 {vdd}
xxdigup xdigup_y low low low supply_xdigup 0 sg13g2_o21ai_1
vsupply_xrst supply_xrst 0 {vdd}
xxrst xrst_y high high supply_xrst 0 sg13g2_nor2_1
vsupply_xclkb_clk0 supply_xclkb_clk0 0 {vdd}
xxclkb_clk0 xclkb_clk0_y low high supply_xclkb_clk0 0 sg13g2_nor2_1
vsupply_xclkb_clk1 supply_xclkb_clk1 0 {vdd}
xxclkb_clk1 xclkb_clk1_y high high supply_xclkb_clk1 0 sg13g2_nor2_1
vsupply_xvalidb supply_xvalidb 0 {vdd}
xxvalidb xvalidb_y low low supply_xvalidb 0 sg13g2_nand2_1
vsupply_xvalid supply_xvalid 0 {vdd}
xxvalid xvalid_y high high supply_xvalid 0 sg13g2_nor2_1
vsupply_xlpfb supply_xlpfb 0 {vdd}
xxlpfb xlpfb_y low high supply_xlpfb 0 sg13g2_nor2_1
vsupply_xlpf supply_xlpf 0 {vdd}
xxlpf xlpf_y low low supply_xlpf 0 sg13g2_nand2_1
vsupply_xholdb supply_xholdb 0 {vdd}
xxholdb xholdb_y low high supply_xholdb 0 sg13g2_nor2_1
vsupply_xh supply_xh 0 {vdd}
xxh xh_y low high high supply_xh 0 sg13g2_nor3_2
vsupply_xhb supply_xhb 0 {vdd}
xxhb xhb_y low low supply_xhb 0 sg13g2_nand2_2
vsupply_xphi2 supply_xphi2 0 {vdd}
xxphi2 xphi2_y high high high supply_xphi2 0 sg13g2_a21oi_2
vsupply_xphi2b supply_xphi2b 0 {vdd}
xxphi2b xphi2b_y low low supply_xphi2b 0 sg13g2_nand2_2
vsupply_xropen supply_xropen 0 {vdd}
xxropen xropen_y high low supply_xropen 0 sg13g2_nand2_1
vsupply_xphi1i supply_xphi1i 0 {vdd}
xxphi1i xphi1i_y low low high supply_xphi1i 0 sg13g2_o21ai_1
vsupply_xphi1b supply_xphi1b 0 {vdd}
xxphi1b xphi1b_y high high supply_xphi1b 0 sg13g2_nor2_2
vsupply_xphi1 supply_xphi1 0 {vdd}
xxphi1 xphi1_y low low supply_xphi1 0 sg13g2_nand2_2
vsupply_xseqclk supply_xseqclk 0 {vdd}
xxseqclk xseqclk_y low low supply_xseqclk 0 sg13g2_nand2_1
vsupply_xr supply_xr 0 {vdd}
xxr xr_y low low low supply_xr 0 sg13g2_o21ai_1
vsupply_xrb supply_xrb 0 {vdd}
xxrb xrb_y high high supply_xrb 0 sg13g2_nor2_2
vsupply_seq_dfrbpq_1 supply_seq_dfrbpq_1 0 {vdd}
xseq_dfrbpq_1 seq_dfrbpq_1_q high low low supply_seq_dfrbpq_1 0 sg13g2_dfrbpq_1
vsupply_seq_inv_1 supply_seq_inv_1 0 {vdd}
xseq_inv_1 seq_inv_1_y low supply_seq_inv_1 0 sg13g2_inv_1
vsupply_seq_nand2_1 supply_seq_nand2_1 0 {vdd}
xseq_nand2_1 seq_nand2_1_y low low supply_seq_nand2_1 0 sg13g2_nand2_1
vsupply_seq_nor2_1 supply_seq_nor2_1 0 {vdd}
xseq_nor2_1 seq_nor2_1_y low low supply_seq_nor2_1 0 sg13g2_nor2_1
vsupply_seq_nor2b_1 supply_seq_nor2b_1 0 {vdd}
xseq_nor2b_1 seq_nor2b_1_y low low supply_seq_nor2b_1 0 sg13g2_nor2b_1
vsupply_seq_xor2_1 supply_seq_xor2_1 0 {vdd}
xseq_xor2_1 seq_xor2_1_x low low supply_seq_xor2_1 0 sg13g2_xor2_1
vsupply_seq_xnor2_1 supply_seq_xnor2_1 0 {vdd}
xseq_xnor2_1 seq_xnor2_1_y low low supply_seq_xnor2_1 0 sg13g2_xnor2_1
vsupply_seq_or2_1 supply_seq_or2_1 0 {vdd}
xseq_or2_1 seq_or2_1_x low low supply_seq_or2_1 0 sg13g2_or2_1
vsupply_seq_and2_1 supply_seq_and2_1 0 {vdd}
xseq_and2_1 seq_and2_1_x low low supply_seq_and2_1 0 sg13g2_and2_1
vsupply_seq_tiehi supply_seq_tiehi 0 {vdd}
xseq_tiehi seq_tiehi_l_hi supply_seq_tiehi 0 sg13g2_tiehi
vsupply_seq_buf_1 supply_seq_buf_1 0 {vdd}
xseq_buf_1 seq_buf_1_x high supply_seq_buf_1 0 sg13g2_buf_1

.control
op
let leak = -i(vsupply_xpdb) * 1e9
echo "leak_xpdb_na = $&leak"
let leak = -i(vsupply_xdigup) * 1e9
echo "leak_xdigup_na = $&leak"
let leak = -i(vsupply_xrst) * 1e9
echo "leak_xrst_na = $&leak"
let leak = -i(vsupply_xclkb_clk0) * 1e9
echo "leak_xclkb_clk0_na = $&leak"
let leak = -i(vsupply_xclkb_clk1) * 1e9
echo "leak_xclkb_clk1_na = $&leak"
let leak = -i(vsupply_xvalidb) * 1e9
echo "leak_xvalidb_na = $&leak"
let leak = -i(vsupply_xvalid) * 1e9
echo "leak_xvalid_na = $&leak"
let leak = -i(vsupply_xlpfb) * 1e9
echo "leak_xlpfb_na = $&leak"
let leak = -i(vsupply_xlpf) * 1e9
echo "leak_xlpf_na = $&leak"
let leak = -i(vsupply_xholdb) * 1e9
echo "leak_xholdb_na = $&leak"
let leak = -i(vsupply_xh) * 1e9
echo "leak_xh_na = $&leak"
let leak = -i(vsupply_xhb) * 1e9
echo "leak_xhb_na = $&leak"
let leak = -i(vsupply_xphi2) * 1e9
echo "leak_xphi2_na = $&leak"
let leak = -i(vsupply_xphi2b) * 1e9
echo "leak_xphi2b_na = $&leak"
let leak = -i(vsupply_xropen) * 1e9
echo "leak_xropen_na = $&leak"
let leak = -i(vsupply_xphi1i) * 1e9
echo "leak_xphi1i_na = $&leak"
let leak = -i(vsupply_xphi1b) * 1e9
echo "leak_xphi1b_na = $&leak"
let leak = -i(vsupply_xphi1) * 1e9
echo "leak_xphi1_na = $&leak"
let leak = -i(vsupply_xseqclk) * 1e9
echo "leak_xseqclk_na = $&leak"
let leak = -i(vsupply_xr) * 1e9
echo "leak_xr_na = $&leak"
let leak = -i(vsupply_xrb) * 1e9
echo "leak_xrb_na = $&leak"
let leak = -i(vsupply_seq_dfrbpq_1) * 1e9
echo "leak_seq_dfrbpq_1_na = $&leak"
let leak = -i(vsupply_seq_inv_1) * 1e9
echo "leak_seq_inv_1_na = $&leak"
let leak = -i(vsupply_seq_nand2_1) * 1e9
echo "leak_seq_nand2_1_na = $&leak"
let leak = -i(vsupply_seq_nor2_1) * 1e9
echo "leak_seq_nor2_1_na = $&leak"
let leak = -i(vsupply_seq_nor2b_1) * 1e9
echo "leak_seq_nor2b_1_na = $&leak"
let leak = -i(vsupply_seq_xor2_1) * 1e9
echo "leak_seq_xor2_1_na = $&leak"
let leak = -i(vsupply_seq_xnor2_1) * 1e9
echo "leak_seq_xnor2_1_na = $&leak"
let leak = -i(vsupply_seq_or2_1) * 1e9
echo "leak_seq_or2_1_na = $&leak"
let leak = -i(vsupply_seq_and2_1) * 1e9
echo "leak_seq_and2_1_na = $&leak"
let leak = -i(vsupply_seq_tiehi) * 1e9
echo "leak_seq_tiehi_na = $&leak"
let leak = -i(vsupply_seq_buf_1) * 1e9
echo "leak_seq_buf_1_na = $&leak"
.endc
.end
