fosse-chop channel bench
.param release=3.02u sleep=60u wake=61u
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

* -5 mV from the release, then a step to +5 mV while awake, just after a hold transfer
ishunt vicm_node shunt_p pwl(0 -5 33.1u -5 33.2u 5 54u 5)

* klu takes 11% less CPU than the default solver and gives the same record to 15 nV
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(shunt_p) v(vicm_node) v(outp) v(outn) v(valid)
save v(xdut.aop) v(xdut.aon) v(xdut.vcm) v(xdut.phi1) v(xdut.phi2) v(xdut.ra) v(xdut.rb) v(xdut.sa)
save v(xdut.sb) v(xdut.q) v(xdut.h)
tran 20n 54u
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
let ra = v(xdut.ra)
let rb = v(xdut.rb)
let sa = v(xdut.sa)
let sb = v(xdut.sb)
let q = v(xdut.q)
let h = v(xdut.h)
wrdata wave.txt clk pd vin out valid aop aon vcm phi1 phi2 h q ra rb sa sb
.endc
.end
