.subckt cds aop aon outp outn vcm r r_b h h_b vdd vss

* series and hold capacitors
xcsp aop xp cap_cmim w=54.7u l=54.7u $ 4.5p, a near 0.25 against 3p load
xcsn aon xn cap_cmim w=54.7u l=54.7u $ 4.5p, matches xcsp
xchp outp vss cap_cmim w=16.3u l=16.3u $ 0.4p, 0.6p with the next stage
xchn outn vss cap_cmim w=16.3u l=16.3u $ 0.4p, matches xchp

* reset switches
xnrp xp r vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, settles 1.8p within the phase
xprp xp r_b vcm vdd sg13_lv_pmos w=2u l=0.5u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weaker pmos, twice nmos
xnrn xn r vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xnrp
xprn xn r_b vcm vdd sg13_lv_pmos w=2u l=0.5u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xprp

* reset dummies on x
xdnrp xp r_b xp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of xnrp
xdprp xp r xp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of xprp
xdnrn xn r_b xn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of xnrn
xdprn xn r xn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of xprn

* hold switches
xnhp xp h outp vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ settles 0.45p within a 10n pulse at slow_cold
xphp xp h_b outp vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ weaker pmos, twice nmos
xnhn xn h outn vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xnhp
xphn xn h_b outn vdd sg13_lv_pmos w=3u l=0.5u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xphp

* hold dummies on the outputs
xdnhp outp h_b outp vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of xnhp
xdphp outp h outp vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of xphp
xdnhn outn h_b outn vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of xnhn
xdphn outn h outn vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of xphn

* wire load on x
xwxp xp vss cparasitic c=40f $ bottom plate of xcsp and routing
xwxn xn vss cparasitic c=40f $ matches xwxp

* clock coupling onto x
xkrxp r xp cparasitic c=2f
xkrbxp r_b xp cparasitic c=2f
xkhxp h xp cparasitic c=2f
xkhbxp h_b xp cparasitic c=2f
xkrxn r xn cparasitic c=2f
xkrbxn r_b xn cparasitic c=2f
xkhxn h xn cparasitic c=2f
xkhbxn h_b xn cparasitic c=2f

* clock coupling onto the outputs
* the extra 0.3f from r onto outp stands for routing mismatch. The r line toggles while
* the outputs hold, so this term sets the tone at the chopper frequency.
xkrop r outp cparasitic c=1.3f
xkrbop r_b outp cparasitic c=1f
xkhop h outp cparasitic c=1f
xkhbop h_b outp cparasitic c=1f
xkron r outn cparasitic c=1f
xkrbon r_b outn cparasitic c=1f
xkhon h outn cparasitic c=1f
xkhbon h_b outn cparasitic c=1f

.ends
