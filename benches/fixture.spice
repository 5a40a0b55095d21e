* channel fixture; each bench adds the shunt current from vicm_node to shunt_p and sets the power-down
* release, and the times of a second power-down (sleep) and its release (wake), past the run where unused

* the supplies and the input common mode ramp up over 2 us with pd high, as at power-up; faster ramps
* stopped ngspice at slow_cold while the logic resolved at half supply
vdd vdd 0 pwl(0 0 2u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 2u {vdd})

* shunt model at the input common mode, 100 ohm to each input
vicm vicm_node 0 pwl(0 0 2u {vicm})
rshunt shunt_p vicm_node 1m
rsource_p shunt_p inp 100
rsource_n vicm_node inn 100

* clock and power-down through kit buffers; each bench sets the release time
vclk clk_source 0 pulse(0 {vdd} 1u 100p 100p 999.9n 2u)
xclk_buffer clk clk_source vdd_bench 0 sg13g2_buf_2
vpd pd_source 0 pwl(0 0 2u {vdd} {release} {vdd} {release + 100p} 0 {sleep} 0 {sleep + 100p} {vdd}
+ {wake} {vdd} {wake + 100p} 0)
xpd_buffer pd pd_source vdd_bench 0 sg13g2_buf_2

* 5 uA reference from a PMOS mirror, off in power-down; the mirror gives the pin a real compliance
iref_source iref_diode 0 pwl(0 0 {release} 0 {release + 100p} 5u {sleep} 5u {sleep + 100p} 0
+ {wake} 0 {wake + 100p} 5u)
xiref_diode iref_diode iref_diode vdd_bench vdd_bench sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xiref_out iref iref_diode vdd_bench vdd_bench sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* next stage
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u

xdut inp inn clk iref pd outp outn valid vdd 0 fosse_chop
