.subckt core ap an aop aon vcm lpf_bypass lpf_bypass_b pd pd_b vbn vbp vpc vnc vdd vss
xamp ap an aop aon fp fn vsource vbn vpc vnc vdd vss amp
xservo aop aon fp fn lpf_bypass lpf_bypass_b vbn vdd vss servo
xcmfb aop aon vcm vsource pd pd_b vbn vdd vss cmfb
.ends core
