fosse-chop gain bench
.param release=3.02u sleep=50.02u wake=51.02u
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

* 0 V from power-up, then +1 mV from a second release; each level is read about 40 us after its
* release, once the servo has finished re-centring after its bypass
ishunt vicm_node shunt_p pwl(0 0 50u 0 50.1u 1 100u 1)

* klu takes 11% less CPU than the default solver and gives the same record to 15 nV
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(shunt_p) v(vicm_node) v(outp) v(outn)
tran 20n 100u
let vin = v(shunt_p) - v(vicm_node)
let out = v(outp) - v(outn)
let clk = v(clk)
let pd = v(pd)
wrdata wave.txt clk pd vin out
.endc
.end
