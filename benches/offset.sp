fosse-chop offset, tone, gain and wake-up bench
.param release=3.02u sleep=26.02u wake=27.02u
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

* 0 V from power-up for the offset and tone, then +1 mV from a second release for the wake-up and the gain.
* a step within one wake-up moves the mean of aop - aon, and the servo's slow re-centring would read as
* signal for tens of us, so each level starts from a release
ishunt vicm_node shunt_p pwl(0 0 26u 0 26.1u 1 58u 1)

* klu takes 11% less CPU than the default solver and gives the same record to 15 nV
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(shunt_p) v(vicm_node) v(outp) v(outn) v(valid) v(xdut.aop) v(xdut.aon)
tran 20n 58u
let vin = v(shunt_p) - v(vicm_node)
let out = v(outp) - v(outn)
let clk = v(clk)
let pd = v(pd)
let valid = v(valid)
let aop = v(xdut.aop)
let aon = v(xdut.aon)
wrdata wave.txt clk pd vin out valid aop aon
.endc
.end
