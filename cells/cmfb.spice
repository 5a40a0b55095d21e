.subckt cmfb aop aon vcm vsink pd pd_b vbn vdd vss

* sense pairs
* the pairs are wide so that they run in weak inversion, which lifts ta and tb by about 60 mv over
* a 2 um pair and keeps the tails saturated at the slow corners
xsa x aop ta vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion at 1 ua, tail headroom
xra y vcm ta vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xsa
xsb x aon tb vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xsa
xrb y vcm tb vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xsa

* tails
* the long tails leak in power-down, so a short switch is placed under each pair
xta ta2 vbn vss vss sg13_lv_nmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 0.4x the iref diode, 2 ua
xtb tb2 vbn vss vss sg13_lv_nmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 0.4x the iref diode, 2 ua
xswa ta pd_b ta2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide, few mv drop
xswb tb pd_b tb2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide, few mv drop

* loads
xdx x x vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; low impedance, pole far above the loop crossover
xdy y y vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; keeps the pairs' drains alike

* sink gate
xmx vsink x vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 copy of the sensed current
xdn vsink vsink vss vss sg13_lv_nmos w=1.85u l=4u as=0.629p ad=0.629p ps=4.38u pd=4.38u ; half a sink, 2 ua

* power-down clamps
xclx x pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch
xcly y pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch
xcls vsink pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch
.ends cmfb
