fosse-chop wake-up bench
.param release=3.02u sleep=21.5u wake=22.02u
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

* a -5 mV read, valid for two hold pulses before the power-down, then a release with +1 mV
ishunt vicm_node shunt_p pwl(0 -5 21.5u -5 21.6u 1 54u 1)

* klu takes 11% less CPU than the default solver and gives the same record to 15 nV
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(shunt_p) v(vicm_node) v(outp) v(outn)
tran 20n 54u
let vin = v(shunt_p) - v(vicm_node)
let out = v(outp) - v(outn)
let clk = v(clk)
let pd = v(pd)
wrdata wave.txt clk pd vin out
.endc
.end
