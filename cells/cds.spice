.subckt cds aop aon outp outn vcm ra ra_b rb rb_b sa sa_b sb sb_b h h_b vdd vss

* series capacitors, path a reads in phi2 and path b in phi1
xcap aop xap cap_cmim w=40.8u l=40.8u $ 2.5p, with the pre-hold x follows 0.62 of aop
xcbp aop xbp cap_cmim w=40.8u l=40.8u $ matches xcap
xcan aon xan cap_cmim w=40.8u l=40.8u $ matches xcap
xcbn aon xbn cap_cmim w=40.8u l=40.8u $ matches xcap

* pre-holds
* each is joined to its x node before the reading starts and is reset to vcm with it
xcpap pap vss cap_cmim w=31.6u l=31.6u $ 1.5p, a = 0.1 against the 0.32p on each output
xcpbp pbp vss cap_cmim w=31.6u l=31.6u $ matches xcpap
xcpan pan vss cap_cmim w=31.6u l=31.6u $ matches xcpap
xcpbn pbn vss cap_cmim w=31.6u l=31.6u $ matches xcpap

* resets of the series capacitors
xnrap xap ra vcm vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ x and its pre-hold within 0.2% in the 50 ns between the sample and the window at slow_cold
xprap xap ra_b vcm vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ weaker pmos, twice nmos
xnran xan ra vcm vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xnrap
xpran xan ra_b vcm vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xprap
xnrbp xbp rb vcm vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xnrap
xprbp xbp rb_b vcm vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xprap
xnrbn xbn rb vcm vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xnrap
xprbn xbn rb_b vcm vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xprap

* reset dummies on x
xdnrap xap ra_b xap vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of xnrap
xdprap xap ra xap vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of xprap
xdnran xan ra_b xan vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of xnran
xdpran xan ra xan vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of xpran
xdnrbp xbp rb_b xbp vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of xnrbp
xdprbp xbp rb xbp vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of xprbp
xdnrbn xbn rb_b xbn vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of xnrbn
xdprbn xbn rb xbn vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of xprbn

* samples onto the pre-holds
xnsap xap sa pap vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ in series with the reset, so as wide as it
xpsap xap sa_b pap vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ weaker pmos, twice nmos
xnsan xan sa pan vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xnsap
xpsan xan sa_b pan vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xpsap
xnsbp xbp sb pbp vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xnsap
xpsbp xbp sb_b pbp vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xpsap
xnsbn xbn sb pbn vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xnsap
xpsbn xbn sb_b pbn vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xpsap

* sample dummies on the pre-holds, alike on both paths so that their charge cancels in the crossed sum
xdnsap pap sa_b pap vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of xnsap
xdpsap pap sa pap vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of xpsap
xdnsan pan sa_b pan vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of xnsan
xdpsan pan sa pan vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of xpsan
xdnsbp pbp sb_b pbp vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of xnsbp
xdpsbp pbp sb pbp vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of xpsbp
xdnsbn pbn sb_b pbn vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of xnsbn
xdpsbn pbn sb pbn vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of xpsbn

* transfer, path b crossed
xnhap pap h outp vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ the output follows the mean of the two pre-holds within a few ns
xphap pap h_b outp vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ weaker pmos, twice nmos
xnhbn pbn h outp vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xnhap
xphbn pbn h_b outp vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xphap
xnhan pan h outn vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xnhap
xphan pan h_b outn vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xphap
xnhbp pbp h outn vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xnhap
xphbp pbp h_b outn vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xphap

* transfer dummies on the outputs, one for each transfer switch
xdnhp outp h_b outp vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of the two nmos
xdphp outp h outp vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half of the two pmos
xdnhn outn h_b outn vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xdnhp
xdphn outn h outn vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xdphp

* wire loads on x and the pre-holds
xwxap xap vss cparasitic c=30f $ bottom plate of xcap and routing
xwxbp xbp vss cparasitic c=30f
xwxan xan vss cparasitic c=30f
xwxbn xbn vss cparasitic c=30f
xwpap pap vss cparasitic c=20f
xwpbp pbp vss cparasitic c=20f
xwpan pan vss cparasitic c=20f
xwpbn pbn vss cparasitic c=20f

* clock coupling onto x
xkrap ra xap cparasitic c=2f
xkrbap ra_b xap cparasitic c=2f
xkran ra xan cparasitic c=2f
xkrban ra_b xan cparasitic c=2f
xkrbp rb xbp cparasitic c=2f
xkrbbp rb_b xbp cparasitic c=2f
xkrbn rb xbn cparasitic c=2f
xkrbbn rb_b xbn cparasitic c=2f

* clock coupling onto the outputs
* every phase line runs beside its complement, so a routing mismatch couples both; the extra 0.3f
* from ra and ra_b onto outp stands for that mismatch, and what is left of it is the skew between them
xkraop ra outp cparasitic c=1.3f
xkrabop ra_b outp cparasitic c=1.3f
xkrbop rb outp cparasitic c=1f
xkrbbop rb_b outp cparasitic c=1f
xkhop h outp cparasitic c=1f
xkhbop h_b outp cparasitic c=1f
xkraon ra outn cparasitic c=1f
xkrabon ra_b outn cparasitic c=1f
xkrbon rb outn cparasitic c=1f
xkrbbon rb_b outn cparasitic c=1f
xkhon h outn cparasitic c=1f
xkhbon h_b outn cparasitic c=1f

.ends
