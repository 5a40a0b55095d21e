fosse-chop channel bench
.param release=3.02u sleep=50.02u wake=51.02u
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

* -5 mV from power-up, then +5 mV from a second release, each level read about 40 us after its release
ishunt vicm_node shunt_p pwl(0 -5 50u -5 50.1u 5 100u 5)

* klu takes 11% less CPU than the default solver and gives the same record to 15 nV
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(shunt_p) v(vicm_node) v(outp) v(outn) v(valid)
save v(xdut.aop) v(xdut.aon) v(xdut.vcm) v(xdut.phi1) v(xdut.phi2) v(xdut.r) v(xdut.h)
tran 20n 100u
let vin = v(shunt_p) - v(vicm_node)
let out = v(outp) - v(outn)
let clk = v(clk)
let pd = v(pd)
let valid = v(valid)
let aop = v(xdut.aop)
let aon = v(xdut.aon)
let vcm = v(xdut.vcm)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
let r = v(xdut.r)
let h = v(xdut.h)
wrdata wave.txt clk pd vin out valid aop aon vcm phi1 phi2 r h
.endc
.end
