fosse-chop bias bench
.param down=0

* separate supplies give the bias block's own current and that of its load
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_core vdd_core 0 {vdd}

* power-down through a kit buffer, pd_b as clockgen makes it
vpd pd_source 0 {vdd * down}
xpd pd pd_source vdd 0 sg13g2_buf_2
xpd_b pd_b pd pd vdd 0 sg13g2_nor2_1

* 5 uA reference from a pmos mirror, off in power-down
iref_source iref_diode 0 {5u * (1 - down)}
xiref_diode iref_diode iref_diode vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xiref_out iref_meter iref_diode vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
viref iref_meter iref 0

xdut iref pd pd_b vcm vbn vbp vpc vnc vdd_bias 0 bias

* next stage: the core at the input common mode, low-pass in place
vicm vicm_node 0 {vicm}
rsource_p vicm_node ap 100
rsource_n vicm_node an 100
vbypass bypass_source 0 0
xbypass lpf_bypass bypass_source vdd 0 sg13g2_buf_2
xbypass_b lpf_bypass_b lpf_bypass vdd 0 sg13g2_inv_1
xcore ap an aop aon vcm lpf_bypass lpf_bypass_b pd pd_b vbn vbp vpc vnc vdd_core 0 core

* cds on the outputs and vcm, with R and H both closed so that the held outputs sit at vcm
vr r_source 0 {vdd}
xr r r_source vdd 0 sg13g2_buf_2
xr_b r_b r vdd 0 sg13g2_inv_1
vh h_source 0 {vdd}
xh h h_source vdd 0 sg13g2_buf_2
xh_b h_b h vdd 0 sg13g2_inv_1
xcds aop aon outp outn vcm r r_b h h_b vdd_core 0 cds
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u

.control
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vpc_v = v(vpc)
let vnc_v = v(vnc)
let vcm_v = v(vcm)
print vbn_v vbp_v vpc_v vnc_v vcm_v

* branches of the bias block
let iref_ua = i(viref) * 1e6
let vbp_line_ua = @n.xdut.xdbp.nsg13_lv_pmos[ids] * 1e6
let vpc_line_ua = @n.xdut.xdpc.nsg13_lv_pmos[ids] * 1e6
let vnc_line_ua = @n.xdut.xdnc.nsg13_lv_nmos[ids] * 1e6
let vcm_divider_ua = @n.xdut.xswtop.nsg13_lv_pmos[ids] * 1e6
print iref_ua vbp_line_ua vpc_line_ua vnc_line_ua vcm_divider_ua

* mirror copies in the core
let tail_ua = @n.xcore.xamp.xtaila.nsg13_lv_nmos[ids] * 1e6
let source_ua = @n.xcore.xamp.xsrca.nsg13_lv_pmos[ids] * 1e6
let sink_ua = @n.xcore.xamp.xsinka.nsg13_lv_nmos[ids] * 1e6
let cmfb_tail_ua = @n.xcore.xcmfb.xta.nsg13_lv_nmos[ids] * 1e6
let servo_tail_ua = @n.xcore.xservo.xtsp.nsg13_lv_nmos[ids] * 1e6
print tail_ua source_ua sink_ua cmfb_tail_ua servo_tail_ua

* output range that keeps both cascodes saturated, and the cmfb tail's margin, at the quiescent point
let output_low_v = v(xcore.xamp.ka) + @n.xcore.xamp.xncasa.nsg13_lv_nmos[vdss]
let output_high_v = v(xcore.fp) - @n.xcore.xamp.xpcasa.nsg13_lv_pmos[vdss]
let output_cm_v = (v(aop) + v(aon)) / 2
let cmfb_tail_margin_v = @n.xcore.xcmfb.xta.nsg13_lv_nmos[vds] - @n.xcore.xcmfb.xta.nsg13_lv_nmos[vdss]
print output_low_v output_high_v output_cm_v cmfb_tail_margin_v

let idd_bias_ua = i(vdd_bias) * -1e6
let idd_core_ua = i(vdd_core) * -1e6
print idd_bias_ua idd_core_ua

alterparam down=1
reset
op
let ipd_bias_na = i(vdd_bias) * -1e9
let ipd_core_na = i(vdd_core) * -1e9
let pd_vcm_v = v(vcm)
print ipd_bias_na ipd_core_na pd_vcm_v
.endc
.end
