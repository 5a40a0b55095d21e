yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

# kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# cds_hold and lpf_bypass are one net, and a subcircuit port cannot alias another
splitnets -ports
insbuf -buf sg13g2_buf_1 A X o:*

check -assert
tee -o build/sequencer_stat.txt stat -liberty $liberty
write_json build/sequencer.json
write_verilog -noattr build/sequencer.v
