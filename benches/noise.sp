fosse-chop noise bench
.param release=3.02u sleep=50.02u wake=51.02u
.include $ROOT/cells/fosse_chop.spice
.include $ROOT/benches/fixture.spice

* gain of the clocked channel, as in the gain bench: 0 V, then +1 mV from a second release
ishunt vicm_node shunt_p pwl(0 0 50u 0 50.1u 1 100u 1)

* static copy as in the CDS window: chopper in phi1, R and H open, servo in place
* it has a supply of its own, since the fixture's supplies ramp from 0 and .noise takes the values at t = 0
vdd_static vdd_static 0 {vdd}
vicm_static vicm_static 0 {vicm}
vdiff_static vicm_static diff_static dc 0 ac 1
rsource_static_p diff_static inp_static 100
rsource_static_n vicm_static inn_static 100
iref_static vdd_static iref_static dc 5u
xchopper_static inp_static inn_static ap_static an_static vdd_static 0 0 vdd_static vdd_static 0 chopper
xcore_static ap_static an_static aop_static aon_static vcm_static 0 vdd_static 0 vdd_static
+ vbn_static vbp_static vpc_static vnc_static vdd_static 0 core
xbias_static iref_static 0 vdd_static vcm_static vbn_static vbp_static vpc_static vnc_static vdd_static 0 bias
xcds_static aop_static aon_static outn_static outp_static vcm_static 0 vdd_static 0 vdd_static vdd_static 0 cds
xload_static_p outp_static 0 cap_cmim w=11.5u l=11.5u
xload_static_n outn_static 0 cap_cmim w=11.5u l=11.5u

* X and the held outputs float with R and H open: a 1 Tohm shunt on every node gives them a DC level
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
noise v(aop_static, aon_static) vdiff_static dec 20 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
save v(clk) v(pd) v(shunt_p) v(vicm_node) v(outp) v(outn)
tran 20n 100u
let vin = v(shunt_p) - v(vicm_node)
let out = v(outp) - v(outn)
let clk = v(clk)
let pd = v(pd)
wrdata wave.txt clk pd vin out
.endc
.end
