fosse-chop model fit: chopper charge at its transitions
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* shunt model at the input common mode, 100 ohm to each input, no signal
vicm vicm_node 0 {vicm}
rshunt shunt_p vicm_node 1m
rsource_p shunt_p inp 100
rsource_n vicm_node inn 100

* phases through kit drivers as in clockgen: phi1 opens at 1 us and phi2 closes 4 ns later
vphi1 phi1_source 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
vphi2 phi2_source 0 pwl(0 0 1.004u 0 1.0041u {vdd})
xphi1 phi1 phi1_source vdd 0 sg13g2_buf_2
xphi1_b phi1_b phi1 phi1 vdd 0 sg13g2_nand2_2
xphi2 phi2 phi2_source vdd 0 sg13g2_buf_2
xphi2_b phi2_b phi2 phi2 vdd 0 sg13g2_nand2_2
xwire_phi1 phi1 0 cparasitic c=40f
xwire_phi1_b phi1_b 0 cparasitic c=40f
xwire_phi2 phi2 0 cparasitic c=40f
xwire_phi2_b phi2_b 0 cparasitic c=40f

xdut inp inn ap an phi1 phi1_b phi2 phi2_b vdd 0 chopper

* next stage: core and bias, bypass off, cds parked in its window
iref 0 iref 5u
vpd pd 0 0
vpd_b pd_b 0 {vdd}
vbypass bypass 0 0
vbypass_b bypass_b 0 {vdd}
xbias iref pd pd_b vcm vbn vbp vpc vnc vdd 0 bias
xcore ap an aop aon vcm bypass bypass_b pd pd_b vbn vbp vpc vnc vdd 0 core
xwire_ap ap 0 cparasitic c=15f
xwire_an an 0 cparasitic c=15f
vr r 0 0
vr_b r_b 0 {vdd}
vh h 0 0
vh_b h_b 0 {vdd}
xcds aop aon outp outn vcm r r_b h h_b vdd 0 cds
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u

.tran 0.5n 1.3u

* area of each input's disturbance after the transition, against the input common mode
.meas tran spike_p integ par('v(ap) - vicm') from=0.99u to=1.3u
.meas tran spike_n integ par('v(an) - vicm') from=0.99u to=1.3u
.meas tran spike_diff integ par('v(ap) - v(an)') from=0.99u to=1.3u
.end
