.subckt amp ap an aop aon fp fn vsource vbn vpc vnc vdd vss

* input pair
xm1a fn ap sa vss sg13_lv_nmos w=13.5u l=2u m=10 as=4.59p ad=4.59p ps=27.68u pd=27.68u ; gm/id 24 at 25 ua for the window gain, long for drain resistance
xm1b fp an sb vss sg13_lv_nmos w=13.5u l=2u m=10 as=4.59p ad=4.59p ps=27.68u pd=27.68u ; gm/id 24 at 25 ua for the window gain, long for drain resistance

* tails
* three in series for fifteen times the area at 25 ua. The stack runs about 17% stronger than one
* l = 6 um device, so w is 5.3 um rather than 6
xtaila1 sa vbn sa1 vss sg13_lv_nmos w=5.3u l=2u m=5 as=1.802p ad=1.802p ps=11.28u pd=11.28u ; l = 2 um units track the iref diode over corners
xtaila2 sa1 vbn sa2 vss sg13_lv_nmos w=5.3u l=2u m=5 as=1.802p ad=1.802p ps=11.28u pd=11.28u
xtaila3 sa2 vbn vss vss sg13_lv_nmos w=5.3u l=2u m=5 as=1.802p ad=1.802p ps=11.28u pd=11.28u
xtailb1 sb vbn sb1 vss sg13_lv_nmos w=5.3u l=2u m=5 as=1.802p ad=1.802p ps=11.28u pd=11.28u
xtailb2 sb1 vbn sb2 vss sg13_lv_nmos w=5.3u l=2u m=5 as=1.802p ad=1.802p ps=11.28u pd=11.28u
xtailb3 sb2 vbn vss vss sg13_lv_nmos w=5.3u l=2u m=5 as=1.802p ad=1.802p ps=11.28u pd=11.28u

* split-source capacitor
* halves cross-connected so that each source carries one bottom plate
xcsa sa sb cap_cmim w=203.14u l=203.14u ; 62 pf, with xcsb 124 pf, below 1/gm at f_ch for the window gain
xcsb sb sa cap_cmim w=203.14u l=203.14u ; matches xcsa

* pmos sources
* the cmfb's reference diode sets their gate
xsrca fp vsource vdd vdd sg13_lv_pmos w=2u l=1u m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 15x the cmfb diode, 30 ua
xsrcb fn vsource vdd vdd sg13_lv_pmos w=2u l=1u m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 15x the cmfb diode, 30 ua

* pmos cascodes
xpcasa aop vpc fp vdd sg13_lv_pmos w=20u l=2u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion for headroom, long for gain
xpcasb aon vpc fn vdd sg13_lv_pmos w=20u l=2u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion for headroom, long for gain

* nmos cascodes
xncasa aop vnc ka vss sg13_lv_nmos w=16u l=2u m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; weak inversion for headroom, long for gain
xncasb aon vnc kb vss sg13_lv_nmos w=16u l=2u m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; weak inversion for headroom, long for gain

* sinks
xsinka ka vbn vss vss sg13_lv_nmos w=2.7u l=4u as=0.918p ad=0.918p ps=6.08u pd=6.08u ; 4 ua from the iref diode, long for drain resistance
xsinkb kb vbn vss vss sg13_lv_nmos w=2.7u l=4u as=0.918p ad=0.918p ps=6.08u pd=6.08u ; 4 ua from the iref diode, long for drain resistance
.ends amp
