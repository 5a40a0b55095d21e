.subckt fosse_chop inp inn clk iref pd outp outn valid vdd vss

* signal path
xchopper inp inn ap an phi1 phi1_b phi2 phi2_b vdd vss chopper
xcore ap an aop aon vcm lpf_bypass lpf_bypass_b pd pd_b vbn vbp vpc vnc vdd vss core
xcds aop aon outn outp vcm r r_b h h_b vdd vss cds

* bias and timing
xbias iref pd pd_b vcm vbn vbp vpc vnc vdd vss bias
xclockgen clk pd cds_hold lpf_bypass_seq valid_seq clk_seq rst_n vdd_dig phi1 phi1_b phi2 phi2_b r r_b h h_b
+ lpf_bypass lpf_bypass_b valid pd_b vdd vss clockgen
xsequencer clk_seq rst_n cds_hold lpf_bypass_seq valid_seq vdd_dig vss sequencer

* estimated wire loads outside the drawn core
xwire_vcm vcm vss cparasitic c=40f
xwire_vbn vbn vss cparasitic c=30f
xwire_vbp vbp vss cparasitic c=30f
xwire_vpc vpc vss cparasitic c=30f
xwire_vnc vnc vss cparasitic c=30f
xwire_phi1 phi1 vss cparasitic c=40f
xwire_phi1_b phi1_b vss cparasitic c=40f
xwire_phi2 phi2 vss cparasitic c=40f
xwire_phi2_b phi2_b vss cparasitic c=40f
xwire_r r vss cparasitic c=30f
xwire_r_b r_b vss cparasitic c=30f
xwire_h h vss cparasitic c=30f
xwire_h_b h_b vss cparasitic c=30f
xwire_outp outp vss cparasitic c=10f
xwire_outn outn vss cparasitic c=10f
.ends
