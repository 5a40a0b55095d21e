.subckt servo aop aon fp fn lpf_bypass lpf_bypass_b vbn vdd vss

* low-pass series resistors
xr1p1 aop r1p1 vss rhigh w=0.5u l=128u ; 415 kohm unit, 16 in series
xr1p2 r1p1 r1p2 vss rhigh w=0.5u l=128u
xr1p3 r1p2 r1p3 vss rhigh w=0.5u l=128u
xr1p4 r1p3 r1p4 vss rhigh w=0.5u l=128u
xr1p5 r1p4 r1p5 vss rhigh w=0.5u l=128u
xr1p6 r1p5 r1p6 vss rhigh w=0.5u l=128u
xr1p7 r1p6 r1p7 vss rhigh w=0.5u l=128u
xr1p8 r1p7 r1p8 vss rhigh w=0.5u l=128u
xr1p9 r1p8 r1p9 vss rhigh w=0.5u l=128u
xr1p10 r1p9 r1p10 vss rhigh w=0.5u l=128u
xr1p11 r1p10 r1p11 vss rhigh w=0.5u l=128u
xr1p12 r1p11 r1p12 vss rhigh w=0.5u l=128u
xr1p13 r1p12 r1p13 vss rhigh w=0.5u l=128u
xr1p14 r1p13 r1p14 vss rhigh w=0.5u l=128u
xr1p15 r1p14 r1p15 vss rhigh w=0.5u l=128u
xr1p16 r1p15 gp vss rhigh w=0.5u l=128u
xr1n1 aon r1n1 vss rhigh w=0.5u l=128u ; 415 kohm unit, 16 in series
xr1n2 r1n1 r1n2 vss rhigh w=0.5u l=128u
xr1n3 r1n2 r1n3 vss rhigh w=0.5u l=128u
xr1n4 r1n3 r1n4 vss rhigh w=0.5u l=128u
xr1n5 r1n4 r1n5 vss rhigh w=0.5u l=128u
xr1n6 r1n5 r1n6 vss rhigh w=0.5u l=128u
xr1n7 r1n6 r1n7 vss rhigh w=0.5u l=128u
xr1n8 r1n7 r1n8 vss rhigh w=0.5u l=128u
xr1n9 r1n8 r1n9 vss rhigh w=0.5u l=128u
xr1n10 r1n9 r1n10 vss rhigh w=0.5u l=128u
xr1n11 r1n10 r1n11 vss rhigh w=0.5u l=128u
xr1n12 r1n11 r1n12 vss rhigh w=0.5u l=128u
xr1n13 r1n12 r1n13 vss rhigh w=0.5u l=128u
xr1n14 r1n13 r1n14 vss rhigh w=0.5u l=128u
xr1n15 r1n14 r1n15 vss rhigh w=0.5u l=128u
xr1n16 r1n15 gn vss rhigh w=0.5u l=128u

* lead resistors
xr2p1 gp r2p1 vss rhigh w=0.5u l=128u ; 4 units, zero near 5.5 khz
xr2p2 r2p1 r2p2 vss rhigh w=0.5u l=128u
xr2p3 r2p2 r2p3 vss rhigh w=0.5u l=128u
xr2p4 r2p3 kp vss rhigh w=0.5u l=128u
xr2n1 gn r2n1 vss rhigh w=0.5u l=128u ; 4 units, zero near 5.5 khz
xr2n2 r2n1 r2n2 vss rhigh w=0.5u l=128u
xr2n3 r2n2 r2n3 vss rhigh w=0.5u l=128u
xr2n4 r2n3 kn vss rhigh w=0.5u l=128u

* filter capacitor
* differential to halve the area, halves cross-connected for equal bottom-plate loads
xcfp kp kn cap_cmim w=53.7u l=53.7u ; 4.35 pf, with xcfn 8.7 pf
xcfn kn kp cap_cmim w=53.7u l=53.7u ; matches xcfp

* gate capacitor
xcgp gp gn cap_cmim w=9.2u l=9.2u ; 0.13 pf, pole with r1 || r2 near 220 khz keeps the strings' noise off f_ch
xcgn gn gp cap_cmim w=9.2u l=9.2u ; matches xcgp

* bypass switches
* they short r1 and r2 together, so that c_f is charged through the servo loop itself. The degeneration
* stays in, because a bypass of it left c_f short of the charge that the weaker servo needs afterwards,
* and the held output crept by up to 2.6% while c_f caught up
xbpn aop lpf_bypass kp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, r_on far below r1
xbpp aop lpf_bypass_b kp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, r_on far below r1
xbnn aon lpf_bypass kn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, r_on far below r1
xbnp aon lpf_bypass_b kn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, r_on far below r1

* degenerated pair
xsp fp gp sp vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion, 2/gm of 80 kohm
xsn fn gn sn vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion, 2/gm of 80 kohm

* degeneration
* a shared tail keeps its noise and mismatch common mode. Eight units in parallel give 52 kohm a side
* and about 5.4 uS, so that the load's mismatch current leaves the mean of aop - aon well inside 100 mv
xrsp1 sp st vss rhigh w=0.5u l=128u ; 416 kohm each
xrsp2 sp st vss rhigh w=0.5u l=128u
xrsp3 sp st vss rhigh w=0.5u l=128u
xrsp4 sp st vss rhigh w=0.5u l=128u
xrsp5 sp st vss rhigh w=0.5u l=128u
xrsp6 sp st vss rhigh w=0.5u l=128u
xrsp7 sp st vss rhigh w=0.5u l=128u
xrsp8 sp st vss rhigh w=0.5u l=128u
xrsn1 sn st vss rhigh w=0.5u l=128u
xrsn2 sn st vss rhigh w=0.5u l=128u
xrsn3 sn st vss rhigh w=0.5u l=128u
xrsn4 sn st vss rhigh w=0.5u l=128u
xrsn5 sn st vss rhigh w=0.5u l=128u
xrsn6 sn st vss rhigh w=0.5u l=128u
xrsn7 sn st vss rhigh w=0.5u l=128u
xrsn8 sn st vss rhigh w=0.5u l=128u

* tail
xts st vbn vss vss sg13_lv_nmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 0.4x the iref diode, 2 ua
.ends servo
