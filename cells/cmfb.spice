.subckt cmfb aop aon vcm vsource pd pd_b vbn vdd vss

* sense pairs
* each side has its own tail and the rhigh unit between the sources carries no dc, so the pairs stay
* linear to about +-0.3 v without losing tail headroom
xsa x aop ta vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; weak inversion at 1 ua, tail headroom
xra vsource vcm tr vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; matches xsa
xsb x aon tb vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; matches xsa
xrb vsource vcm ts vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; matches xsa

* degeneration
xrda1 ta tr vss rhigh w=0.5u l=128u ; two 415 kohm units in parallel, i_tail r near 0.37 v
xrda2 ta tr vss rhigh w=0.5u l=128u
xrdb1 tb ts vss rhigh w=0.5u l=128u ; matches xrda1
xrdb2 tb ts vss rhigh w=0.5u l=128u

* tails
* 1.3/4 um units follow the input pair's tails within about 1% over corners, where narrower or
* shorter units drift by 3 to 8%
xtsa ta2 vbn vss vss sg13_lv_nmos w=1.3u l=4u as=0.442p ad=0.442p ps=3.28u pd=3.28u ; 1.8 ua
xtra tr2 vbn vss vss sg13_lv_nmos w=1.3u l=4u as=0.442p ad=0.442p ps=3.28u pd=3.28u ; matches xtsa
xtsb tb2 vbn vss vss sg13_lv_nmos w=1.3u l=4u as=0.442p ad=0.442p ps=3.28u pd=3.28u ; matches xtsa
xtrb ts2 vbn vss vss sg13_lv_nmos w=1.3u l=4u as=0.442p ad=0.442p ps=3.28u pd=3.28u ; matches xtsa

* power-down switches
* the long tails leak in power-down, so a short switch is placed under each source
xswa ta pd_b ta2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; few mv drop at 1.8 ua
xswr tr pd_b tr2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xswa
xswb tb pd_b tb2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xswa
xsws ts pd_b ts2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xswa

* loads
* the reference side drives the amplifier's pmos sources, so that their current follows the nmos
* tails over corners and the loop needs no static error to balance the folding nodes
xdx x x vdd vdd sg13_lv_pmos w=2.84u l=1u as=0.966p ad=0.966p ps=6.6u pd=6.6u ; keeps the pairs' drains alike
xdy vsource vsource vdd vdd sg13_lv_pmos w=2.84u l=1u as=0.966p ad=0.966p ps=6.6u pd=6.6u ; 3.6 ua at balance, trimmed so that the sources give 30 ua at typ

* power-down clamps
xclx x pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch
xcly vsource pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch, turns the sources off
.ends cmfb
