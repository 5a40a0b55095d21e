fosse-chop cds bench
.param hold_width=11n
.param swing=0.1

vdd vdd 0 {vdd}

* vcm from a divider like the bias block's, with its decoupling
xrtop vdd vcm 0 rhigh w=1u l=36u
xrbot vcm 0 0 rhigh w=1u l=36u
xcvcm vcm 0 cap_cmim w=57.7u l=57.7u

* aop and aon stand for the amplifier output: C_L behind about 100 kohm of rhigh. The source steps
* by swing at each clock fall and back 60 ns after each clock rise, so aop moves in both phases
* and has settled to a few percent by the hold pulse.
vsource_p source_p 0 pulse({vdd/2} {vdd/2 + swing} 2u 1n 1n 1.059u 2u)
vsource_n source_n 0 pulse({vdd/2} {vdd/2 - swing} 2u 1n 1n 1.059u 2u)
xrsource_p source_p aop 0 rhigh w=1u l=73u
xrsource_n source_n aon 0 rhigh w=1u l=73u
xcl_p aop 0 cap_cmim w=42.43u l=42.43u
xcl_n aon 0 cap_cmim w=42.43u l=42.43u
xwire_aop aop 0 cparasitic c=20f
xwire_aon aon 0 cparasitic c=20f

* R parked closed until the clock fall at 6 us, as under cds_hold; then it closes 25 ns after each
* clock rise and opens at the clock fall. H closes for hold_width at each clock rise, and also for
* the first 20 ns so that the outputs have a dc path at the operating point.
vr r_source 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0
+ 7.025u 0 7.0251u {vdd} 8u {vdd} 8.0001u 0
+ 9.025u 0 9.0251u {vdd} 10u {vdd} 10.0001u 0
+ 11.025u 0 11.0251u {vdd} 12u {vdd} 12.0001u 0)
vh h_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 1u 0 1.0001u {vdd} {1.0001u + hold_width} {vdd} {1.0002u + hold_width} 0 3u 0) r=1u
xr r r_source vdd 0 sg13g2_buf_2
xr_b r_b r r vdd 0 sg13g2_nor2_2
xh h h_source vdd 0 sg13g2_buf_2
xh_b h_b h h vdd 0 sg13g2_nand2_2
xwire_r r 0 cparasitic c=30f
xwire_r_b r_b 0 cparasitic c=30f
xwire_h h 0 cparasitic c=30f
xwire_h_b h_b 0 cparasitic c=30f

xdut aop aon outp outn vcm r r_b h h_b vdd 0 cds

* next stage
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u
xwire_outp outp 0 cparasitic c=10f
xwire_outn outn 0 cparasitic c=10f

.save v(aop) v(aon) v(outp) v(outn) v(vcm) v(r) v(h) v(xdut.xp) v(xdut.xn)
.tran 1n 12u

* held output is at vcm until the first window ends at 7 us
.meas tran held_hold_mv find par('1e3 * (v(outp) - v(outn))') at=6.9u

* hold factor: the share of the X-to-output difference left after each of the first three hold pulses
.meas tran x_1 find par('v(xdut.xp) - v(xdut.xn)') at=6.998u
.meas tran before_1 find par('v(outp) - v(outn)') at=6.998u
.meas tran after_1 find par('v(outp) - v(outn)') at=7.1u
.meas tran x_2 find par('v(xdut.xp) - v(xdut.xn)') at=8.998u
.meas tran before_2 find par('v(outp) - v(outn)') at=8.998u
.meas tran after_2 find par('v(outp) - v(outn)') at=9.1u
.meas tran x_3 find par('v(xdut.xp) - v(xdut.xn)') at=10.998u
.meas tran before_3 find par('v(outp) - v(outn)') at=10.998u
.meas tran after_3 find par('v(outp) - v(outn)') at=11.1u
.meas tran hold_factor_1 param='(x_1 - after_1) / (x_1 - before_1)'
.meas tran hold_factor_2 param='(x_2 - after_2) / (x_2 - before_2)'
.meas tran hold_factor_3 param='(x_3 - after_3) / (x_3 - before_3)'
.meas tran window_mv param='1e3 * x_3'
.meas tran held_mv param='1e3 * after_3'

* reset: X against vcm just before R opens, after a window and a hold pulse
.meas tran reset_p find par('v(xdut.xp) - v(vcm)') at=9.998u
.meas tran reset_n find par('v(xdut.xn) - v(vcm)') at=9.998u
.meas tran reset_residual_mv param='1e3 * max(abs(reset_p), abs(reset_n))'
.meas tran reset_settle_s trig v(r) val={vdd/2} rise=1 td=9u targ par('abs(v(xdut.xp) - v(vcm))') val=1m fall=1 td=9.03u
.meas tran reset_settle_ns param='reset_settle_s * 1e9'
.end
