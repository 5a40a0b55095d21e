fosse-chop cds bench
.param start=8u
.param drive=0.2

vdd vdd 0 {vdd}

* vcm from a divider like the bias block's, with its decoupling
xrtop vdd vcm 0 rhigh w=1u l=36u
xrbot vcm 0 0 rhigh w=1u l=36u
xcvcm vcm 0 cap_cmim w=57.7u l=57.7u

* aop and aon stand for an integrating amplifier output: 10 Mohm of rhigh from a source that sits at
* vcm and steps by +-drive at start, which drives 20 nA into each side for the few periods read, while
* the resets keep pulling the outputs back
bsource_p source_p 0 v = v(vcm) + {drive} * min(max((time - {start}) / 1n, 0), 1)
bsource_n source_n 0 v = v(vcm) - {drive} * min(max((time - {start}) / 1n, 0), 1)
xrsource_p source_p aop 0 rhigh w=0.5u l=3676u
xrsource_n source_n aon 0 rhigh w=0.5u l=3676u
xwire_aop aop 0 cparasitic c=150f
xwire_aon aon 0 cparasitic c=150f

* phases through kit drivers in the clock generator's order; the clock rises at 1 us + k 2 us.
* at each edge: the reading path's sample opens and its reset closes, the transfer follows at the
* rise, the other path's pre-hold joins its x node in reset, and that reset opens 70 ns after the edge
vsa sa_source 0 pulse(0 {vdd} 2.020u 0.2n 0.2n 981n 2u)
vsb sb_source 0 pulse(0 {vdd} 1.020u 0.2n 0.2n 981n 2u)
vra ra_source 0 pulse(0 {vdd} 1.003u 0.2n 0.2n 1.067u 2u)
vrb rb_source 0 pulse(0 {vdd} 2.003u 0.2n 0.2n 1.067u 2u)
vh h_source 0 pulse(0 {vdd} 1.004u 0.2n 0.2n 14n 2u)
xsa sa sa_source vdd 0 sg13g2_buf_2
xsa_b sa_b sa vdd 0 sg13g2_inv_2
xsb sb sb_source vdd 0 sg13g2_buf_2
xsb_b sb_b sb vdd 0 sg13g2_inv_2
xra ra ra_source vdd 0 sg13g2_buf_2
xra_b ra_b ra vdd 0 sg13g2_inv_2
xrb rb rb_source vdd 0 sg13g2_buf_2
xrb_b rb_b rb vdd 0 sg13g2_inv_2
xh h h_source vdd 0 sg13g2_buf_2
xh_b h_b h vdd 0 sg13g2_inv_2

xdut aop aon outp outn vcm ra ra_b rb rb_b sa sa_b sb sb_b h h_b vdd 0 cds

* next stage
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u
xwire_outp outp 0 cparasitic c=10f
xwire_outn outn 0 cparasitic c=10f

.save v(aop) v(aon) v(outp) v(outn) v(vcm) v(xdut.pap) v(xdut.pan) v(xdut.pbp) v(xdut.pbn)
.tran 1n 15u

* one path alone: path a's pre-hold after its sample at the rise at 13 us and before the transfer,
* against the same before start
.meas tran single_before find par('v(xdut.pap) - v(xdut.pan)') at=7.003u
.meas tran single_after find par('v(xdut.pap) - v(xdut.pan)') at=13.003u
.meas tran single_path_mv param='1e3 * (single_after - single_before)'

* both paths: the held output after the transfer at 13 us, against the same before start
.meas tran held_before find par('v(outp) - v(outn)') at=7.5u
.meas tran held_after find par('v(outp) - v(outn)') at=13.5u
.meas tran two_path_mv param='1e3 * (held_after - held_before)'
.meas tran slope_ratio_pct param='100 * abs(two_path_mv / single_path_mv)'

* path b's pre-hold alone, which the crossed transfer subtracts
.meas tran path_b_after find par('v(xdut.pbp) - v(xdut.pbn)') at=12.9u
.meas tran path_b_before find par('v(xdut.pbp) - v(xdut.pbn)') at=6.9u
.meas tran path_b_mv param='1e3 * (path_b_after - path_b_before)'

* held output with no drive: what the switches and the clock coupling leave
.meas tran rest_mv find par('1e3 * (v(outp) - v(outn))') at=7.5u
* held output's component at the clock frequency with no drive, over two whole periods; one summed
* transfer a period turns a difference between the paths into offset, so what is left is the phase
* lines' coupling onto the held outputs
.meas tran rest_cos integ par('(v(outp) - v(outn)) * cos(6.283185307e5 * time)') from=4.02u to=8.02u
.meas tran rest_sin integ par('(v(outp) - v(outn)) * sin(6.283185307e5 * time)') from=4.02u to=8.02u
.meas tran rest_tone_uv param='1e6 * sqrt(rest_cos * rest_cos + rest_sin * rest_sin) / 4e-6 * 2 / sqrt(2)'
.end
