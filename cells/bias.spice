.subckt bias iref pd pd_b vcm vbn vbp vpc vnc vdd vss

* reference
xswref iref pd_b vbn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, few mv drop at 5 ua
xref vbn vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 ua mirror unit
xclref vbn pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch

* source line
xnbp nbp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the iref diode, 2.5 ua
xswbp vbp pd_b nbp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short, breaks the leak path in power-down
xdbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one source unit
xclbp vbp pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch

* pmos cascode line
xnpc npc vbn vss vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.3x the iref diode, 1.5 ua
xswpc vpc pd_b npc vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short, breaks the leak path in power-down
xdpc vpc vpc vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow, leaves about 0.25 v across the sources
xclpc vpc pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch

* nmos cascode line
xpnc vnc vbp vdd vdd sg13_lv_pmos w=3.2u l=2u as=1.088p ad=1.088p ps=7.08u pd=7.08u ; 0.8 source unit, 2 ua
xdnc vnc vnc vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow, leaves about 0.25 v across the sinks
xclnc vnc pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch

* vcm divider
xswtop dtop pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; r_on far below the divider
xrtop dtop vcm vss rhigh w=1u l=36u ; 50 kohm, settles vcm and the cds load within 2 us of release
xrbot vcm dbot vss rhigh w=1u l=36u ; matches xrtop
xswbot dbot pd_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xswtop

* vcm decoupling
xcvcm vcm vss cap_cmim w=57.7u l=57.7u ; 5 pf
.ends bias
