fosse-chop chopper on-resistance bench
.param crossed=0

vdd vdd 0 {vdd}

* shunt model at the input common mode, 100 ohm to each input
vicm vicm_node 0 {vicm}
rshunt shunt_p vicm_node 1m
rsource_p shunt_p inp 100
rsource_n vicm_node inn 100

* phase levels through kit buffers; crossed = 1 closes the phi2 gates
vphi1 phi1_source 0 {vdd * (1 - crossed)}
vphi1_b phi1_b_source 0 {vdd * crossed}
vphi2 phi2_source 0 {vdd * crossed}
vphi2_b phi2_b_source 0 {vdd * (1 - crossed)}
xphi1 phi1 phi1_source vdd 0 sg13g2_buf_2
xphi1_b phi1_b phi1_b_source vdd 0 sg13g2_buf_2
xphi2 phi2 phi2_source vdd 0 sg13g2_buf_2
xphi2_b phi2_b phi2_b_source vdd 0 sg13g2_buf_2

xdut inp inn ap an phi1 phi1_b phi2 phi2_b vdd 0 chopper

* next stage: core and bias, iref from a pmos mirror
vpd pd_source 0 0
xpd pd pd_source vdd 0 sg13g2_buf_2
xpd_b pd_b pd vdd 0 sg13g2_inv_1
vbypass bypass_source 0 0
xbypass lpf_bypass bypass_source vdd 0 sg13g2_buf_2
xbypass_b lpf_bypass_b lpf_bypass vdd 0 sg13g2_inv_1
iref_source iref_diode 0 5u
xiref_diode iref_diode iref_diode vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xiref_out iref iref_diode vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias iref pd pd_b vcm vbn vbp vpc vnc vdd 0 bias
xcore ap an aop aon vcm lpf_bypass lpf_bypass_b pd pd_b vbn vbp vpc vnc vdd 0 core
xwire_ap ap 0 cparasitic c=15f
xwire_an an 0 cparasitic c=15f

* test current from the input common mode through about 10 kohm of rhigh into each output
vtest_p test_p vicm_node 0
vtest_n test_n vicm_node 0
xrtest_p test_p ap 0 rhigh w=1u l=7u
xrtest_n test_n an 0 rhigh w=1u l=7u

.control
* on-resistance is the slope of the gate's drop over the test current, across +-0.2 V at the test source
dc vtest_p -0.2 0.2 0.4
let ron_inp_ap_ohm = ((v(ap)[1] - v(inp)[1]) - (v(ap)[0] - v(inp)[0])) / (i(vtest_p)[0] - i(vtest_p)[1])
print ron_inp_ap_ohm
set straight_p = $&ron_inp_ap_ohm
dc vtest_n -0.2 0.2 0.4
let ron_inn_an_ohm = ((v(an)[1] - v(inn)[1]) - (v(an)[0] - v(inn)[0])) / (i(vtest_n)[0] - i(vtest_n)[1])
print ron_inn_an_ohm
set straight_n = $&ron_inn_an_ohm

alterparam crossed=1
reset
dc vtest_n -0.2 0.2 0.4
let ron_inp_an_ohm = ((v(an)[1] - v(inp)[1]) - (v(an)[0] - v(inp)[0])) / (i(vtest_n)[0] - i(vtest_n)[1])
print ron_inp_an_ohm
set crossed_p = $&ron_inp_an_ohm
dc vtest_p -0.2 0.2 0.4
let ron_inn_ap_ohm = ((v(ap)[1] - v(inn)[1]) - (v(ap)[0] - v(inn)[0])) / (i(vtest_p)[0] - i(vtest_p)[1])
print ron_inn_ap_ohm

let ron_max_ohm = ron_inn_ap_ohm
let ron_max_ohm = (ron_max_ohm + $straight_p + abs(ron_max_ohm - $straight_p)) / 2
let ron_max_ohm = (ron_max_ohm + $straight_n + abs(ron_max_ohm - $straight_n)) / 2
let ron_max_ohm = (ron_max_ohm + $crossed_p + abs(ron_max_ohm - $crossed_p)) / 2
print ron_max_ohm
.endc
.end
