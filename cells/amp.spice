.subckt amp ap an aop aon fp fn vsink vbn vbp vpc vnc vdd vss

* input pair
xm1a fn ap sa vss sg13_lv_nmos w=13.5u l=2u m=4 as=4.59p ad=4.59p ps=27.68u pd=27.68u ; gm/id 22 at 15 ua, long for drain resistance
xm1b fp an sb vss sg13_lv_nmos w=13.5u l=2u m=4 as=4.59p ad=4.59p ps=27.68u pd=27.68u ; gm/id 22 at 15 ua, long for drain resistance

* tails
xtaila sa vbn vss vss sg13_lv_nmos w=2u l=2u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 3x the iref diode, 15 ua
xtailb sb vbn vss vss sg13_lv_nmos w=2u l=2u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 3x the iref diode, 15 ua

* split-source capacitor
* halves cross-connected so that each source carries one bottom plate
xcsa sa sb cap_cmim w=148.35u l=148.35u ; 33 pf, with xcsb 66 pf, sets the window gain with c_l
xcsb sb sa cap_cmim w=148.35u l=148.35u ; matches xcsa

* pmos sources
xsrca fp vbp vdd vdd sg13_lv_pmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8x the bias diode, 20 ua
xsrcb fn vbp vdd vdd sg13_lv_pmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8x the bias diode, 20 ua

* pmos cascodes
xpcasa aop vpc fp vdd sg13_lv_pmos w=20u l=2u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion for headroom, long for gain
xpcasb aon vpc fn vdd sg13_lv_pmos w=20u l=2u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion for headroom, long for gain

* nmos cascodes
xncasa aop vnc ka vss sg13_lv_nmos w=16u l=2u m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; weak inversion for headroom, long for gain
xncasb aon vnc kb vss sg13_lv_nmos w=16u l=2u m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; weak inversion for headroom, long for gain

* sinks
xsinka ka vsink vss vss sg13_lv_nmos w=3.7u l=4u as=1.258p ad=1.258p ps=8.08u pd=8.08u ; 2x the cmfb diode, 4 ua
xsinkb kb vsink vss vss sg13_lv_nmos w=3.7u l=4u as=1.258p ad=1.258p ps=8.08u pd=8.08u ; 2x the cmfb diode, 4 ua

* load
xcla aop vss cap_cmim w=42.43u l=42.43u ; 2.7 pf
xclb aon vss cap_cmim w=42.43u l=42.43u ; 2.7 pf
.ends amp
