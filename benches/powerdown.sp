fosse-chop power-down current bench
.param release=1 sleep=2 wake=3
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

ishunt vicm_node shunt_p dc 1

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vdd)
tran 20n 20u
let clk = v(clk)
let isupply = i(vdd)
wrdata wave.txt clk isupply
.endc
.end
