fosse-chop wake-up bench
.param release=3.02u
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

ishunt vicm_node shunt_p dc 1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(shunt_p) v(vicm_node) v(outp) v(outn)
tran 20n 60u
let vin = v(shunt_p) - v(vicm_node)
let out = v(outp) - v(outn)
let clk = v(clk)
let pd = v(pd)
wrdata wave.txt clk pd vin out
.endc
.end
