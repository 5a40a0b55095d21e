fosse-chop offset and tone bench
.param release=3.02u
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

* 0 V, then +1 mV for the gain
ishunt vicm_node shunt_p pwl(0 0 36u 0 36.1u 1 50u 1)

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(shunt_p) v(vicm_node) v(outp) v(outn)
tran 20n 50u
let vin = v(shunt_p) - v(vicm_node)
let out = v(outp) - v(outn)
let clk = v(clk)
let pd = v(pd)
wrdata wave.txt clk pd vin out
.endc
.end
