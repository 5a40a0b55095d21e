fosse-chop active supply current bench
.param release=3.02u sleep=1 wake=2
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

ishunt vicm_node shunt_p dc 1

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vdd)
tran 20n 30u
let clk = v(clk)
let isupply = i(vdd)
wrdata wave.txt clk isupply
.endc
.end
