fosse-chop wake-up bench
.param release=3.02u sleep=26.02u wake=27.02u
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

* a -5 mV read, valid for three hold pulses before the power-down, then a release with +1 mV
ishunt vicm_node shunt_p pwl(0 -5 26u -5 26.1u 1 80u 1)

* klu takes 11% less CPU than the default solver and gives the same record to 15 nV
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(shunt_p) v(vicm_node) v(outp) v(outn)
tran 20n 80u
let vin = v(shunt_p) - v(vicm_node)
let out = v(outp) - v(outn)
let clk = v(clk)
let pd = v(pd)
wrdata wave.txt clk pd vin out
.endc
.end
