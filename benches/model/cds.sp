fosse-chop model fit: cds capacitors, switch charges and ra coupling
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* vcm from a divider like the bias block's, with its decoupling
xrtop vdd vcm 0 rhigh w=1u l=36u
xrbot vcm 0 0 rhigh w=1u l=36u
xcvcm vcm 0 cap_cmim w=57.7u l=57.7u

* aop and aon stand for the amplifier output: about 0.5 pF behind 100 kohm of rhigh
vsource_p source_p 0 dc {vdd/2} ac 1
vsource_n source_n 0 dc {vdd/2} ac 0
xrsource_p source_p aop 0 rhigh w=1u l=73u
xrsource_n source_n aon 0 rhigh w=1u l=73u
xcl_p aop 0 cap_cmim w=18.3u l=18.3u
xcl_n aon 0 cap_cmim w=18.3u l=18.3u

* each line is a static level for the ac states plus a pulse train for the transient, through kit
* drivers; the clock rises at 1 us + k 2 us, and the order at each edge is the clock generator's
.param ra_level=0 rb_level=0 sa_level=0 sb_level=0 q_level=0 h_level=0 swing=0
vra_level ra_level 0 {ra_level * vdd}
vrb_level rb_level 0 {rb_level * vdd}
vsa_level sa_level 0 {sa_level * vdd}
vsb_level sb_level 0 {sb_level * vdd}
vq_level q_level 0 {q_level * vdd}
vh_level h_level 0 {h_level * vdd}
vsa sa_source sa_level pulse(0 {swing * vdd} 1.001u 0.2n 0.2n 10n 2u)
vh h_source h_level pulse(0 {swing * vdd} 1.015u 0.2n 0.2n 12n 2u)
vra ra_source ra_level pulse(0 {swing * vdd} 1.030u 0.2n 0.2n 1.003u 2u)
vq q_source q_level pulse(0 {swing * vdd} 1.040u 0.2n 0.2n 0.955u 2u)
vsb sb_source sb_level pulse(0 {swing * vdd} 2.001u 0.2n 0.2n 10n 2u)
vrb rb_source rb_level pulse(0 {swing * vdd} 2.030u 0.2n 0.2n 1.003u 2u)
xsa sa sa_source vdd 0 sg13g2_buf_2
xsa_b sa_b sa vdd 0 sg13g2_inv_2
xh h h_source vdd 0 sg13g2_buf_2
xh_b h_b h vdd 0 sg13g2_inv_2
xra ra ra_source vdd 0 sg13g2_buf_2
xra_b ra_b ra vdd 0 sg13g2_inv_2
xsb sb sb_source vdd 0 sg13g2_buf_2
xsb_b sb_b sb vdd 0 sg13g2_inv_2
xrb rb rb_source vdd 0 sg13g2_buf_2
xrb_b rb_b rb vdd 0 sg13g2_inv_2
xq q q_source vdd 0 sg13g2_buf_2
xq_b q_b q vdd 0 sg13g2_inv_2
xwire_ra ra 0 cparasitic c=30f
xwire_ra_b ra_b 0 cparasitic c=30f
xwire_rb rb 0 cparasitic c=30f
xwire_rb_b rb_b 0 cparasitic c=30f
xwire_sa sa 0 cparasitic c=30f
xwire_sa_b sa_b 0 cparasitic c=30f
xwire_sb sb 0 cparasitic c=30f
xwire_sb_b sb_b 0 cparasitic c=30f
xwire_q q 0 cparasitic c=30f
xwire_q_b q_b 0 cparasitic c=30f
xwire_h h 0 cparasitic c=30f
xwire_h_b h_b 0 cparasitic c=30f

xdut aop aon outp outn vcm ra ra_b rb rb_b sa sa_b sb sb_b q q_b h h_b vdd 0 cds

* next stage
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u
xwire_outp outp 0 cparasitic c=10f
xwire_outn outn 0 cparasitic c=10f

.control
set num_threads=1

* path a in reset and path b reading: X of path b divides C_B against its own parasitics
alterparam ra_level=1
reset
ac lin 1 10k 10k
let x_ratio = real(v(xdut.xbp) / v(aop))
let load_one_f = imag(-i(vsource_p) / v(aop)) / (2 * pi * 10e3)
print x_ratio load_one_f

* both in reset, as at each edge: the source sees C_B whole
alterparam rb_level=1
reset
ac lin 1 10k 10k
let load_both_f = imag(-i(vsource_p) / v(aop)) / (2 * pi * 10e3)
print load_both_f

* path a sampling onto its pre-hold, path b in reset
alterparam ra_level=0
alterparam sa_level=1
reset
ac lin 1 10k 10k
let sample_ratio = real(v(xdut.pap) / v(aop))
print sample_ratio

* the same with h closed: outp joins path a's p-side pre-hold and path b's n-side one
alterparam h_level=1
reset
ac lin 1 10k 10k
let hold_ratio = real(v(outp) / v(aop))
print hold_ratio

* switching with no signal, read in the fifth period: the rise at 9 us and the fall before it
alterparam rb_level=0
alterparam sa_level=0
alterparam h_level=0
alterparam swing=1
reset
tran 0.1n 10u 0 0.5n
let held = v(outp) - v(outn)
let pre_a = v(xdut.pap) - v(xdut.pan)
let pre_b = v(xdut.pbp) - v(xdut.pbn)
let pre_side = v(xdut.pap) - v(vcm)
let target_side = (v(xdut.pap) + v(xdut.pbn)) / 2
meas tran sample_a find pre_a at=9.014u
meas tran sample_b find pre_b at=9.014u
meas tran held_open find held at=8.99u
meas tran held_closed find held at=9.5u
meas tran held_skew integ held from=9.026u to=9.036u
meas tran side_pap find pre_side at=9.014u
meas tran side_target find target_side at=9.014u
meas tran side_outp find v(outp) at=9.029u
let side_sample = side_pap
let side_hold = side_outp - side_target
* the step of the ra level sits at 9.030 us, so what the integral holds beyond the levels is the skew's spike
let skew_area = held_skew - 4n * held_open - 6n * held_closed
print skew_area side_sample side_hold
.endc
.end
