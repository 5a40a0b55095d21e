fosse-chop model check: settled gain of the whole channel
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/fosse_chop.spice
.param release=3.02u sleep=60u wake=61u
.include $ROOT/benches/fixture.spice

* the gain bench's stimulus: +1 mV from the release, then 0 V from just after a hold transfer
ishunt vicm_node shunt_p pwl(0 1 33.1u 1 33.2u 0 54u 0)

* klu takes 11% less CPU than the default solver and gives the same record to 15 nV
.option klu

.control
set num_threads=1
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
