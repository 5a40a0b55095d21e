.subckt chopper inp inn ap an phi1 phi1_b phi2 phi2_b vdd vss

* fingers are kept at 5u because a single wide finger models far weaker than its
* width suggests (a 24u pmos finger conducts less than a 16u one).

* straight path on phi1
xn1a inp phi1 ap vss sg13_lv_nmos w=5u l=0.5u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ r_on 0.4k at typ, l=0.5u for lower vt
xp1a inp phi1_b ap vdd sg13_lv_pmos w=5u l=0.5u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as wide as nmos, so feedthrough cancels
xn1b inn phi1 an vss sg13_lv_nmos w=5u l=0.5u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches xn1a
xp1b inn phi1_b an vdd sg13_lv_pmos w=5u l=0.5u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches xp1a

* crossed path on phi2
xn2a inp phi2 an vss sg13_lv_nmos w=5u l=0.5u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches xn1a
xp2a inp phi2_b an vdd sg13_lv_pmos w=5u l=0.5u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches xp1a
xn2b inn phi2 ap vss sg13_lv_nmos w=5u l=0.5u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches xn1a
xp2b inn phi2_b ap vdd sg13_lv_pmos w=5u l=0.5u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches xp1a

.ends
