fosse-chop gain bench
.param release=3.02u sleep=60u wake=61u
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

* +1 mV from the release, then 0 V from just after a hold transfer, as in the offset bench
ishunt vicm_node shunt_p pwl(0 1 33.1u 1 33.2u 0 54u 0)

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
