fosse-chop model fit: cds capacitors, injected charge and R coupling
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* vcm from a divider like the bias block's, with its decoupling
xrtop vdd vcm 0 rhigh w=1u l=36u
xrbot vcm 0 0 rhigh w=1u l=36u
xcvcm vcm 0 cap_cmim w=57.7u l=57.7u

* aop and aon stand for the amplifier output: C_L behind about 100 kohm of rhigh
vsource_p source_p 0 dc {vdd/2} ac 1
vsource_n source_n 0 dc {vdd/2} ac 0
xrsource_p source_p aop 0 rhigh w=1u l=73u
xrsource_n source_n aon 0 rhigh w=1u l=73u
xcl_p aop 0 cap_cmim w=42.43u l=42.43u
xcl_n aon 0 cap_cmim w=42.43u l=42.43u

* R and H through kit drivers as in clockgen; each run sets their state at the operating point, and
* the transient opens H at 1 us with R closed, opens R at 1.5 us and closes it again at 2.5 us
.param r_start=0 h_start=0
vr r_source 0 pwl(0 {r_start * vdd} 1.5u {r_start * vdd} 1.5001u 0 2.5u 0 2.5001u {vdd})
vh h_source 0 pwl(0 {h_start * vdd} 1u {h_start * vdd} 1.0001u 0)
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

.control
set num_threads=1

* window: R and H open, X divides C_cds against its own parasitics
ac lin 1 10k 10k
let x_ratio = real(v(xdut.xp) / v(aop))
let load_open_f = imag(-i(vsource_p) / v(aop)) / (2 * pi * 10e3)
print x_ratio load_open_f

* hold: H closed, X against C_hold and the next stage
alterparam h_start=1
reset
ac lin 1 10k 10k
let hold_ratio = real(v(outp) / v(aop))
print hold_ratio

* reset: R closed, so the source sees C_cds whole
alterparam h_start=0
alterparam r_start=1
reset
ac lin 1 10k 10k
let load_closed_f = imag(-i(vsource_p) / v(aop)) / (2 * pi * 10e3)
print load_closed_f

* charge steps: H opens at 1 us, R opens at 1.5 us and closes at 2.5 us
alterparam h_start=1
reset
tran 2n 3u
let held = v(outp) - v(outn)
let x = v(xdut.xp) - v(xdut.xn)
meas tran hold_before find held at=0.99u
meas tran hold_after find held at=1.4u
meas tran reset_before find x at=1.49u
meas tran reset_after find x at=1.7u
meas tran coupled_open find held at=2.45u
meas tran coupled_closed find held at=2.9u
meas tran side_hold_before find v(outp) at=0.99u
meas tran side_hold_after find v(outp) at=1.4u
meas tran side_reset_before find v(xdut.xp) at=1.49u
meas tran side_reset_after find v(xdut.xp) at=1.7u
let side_hold_step = side_hold_after - side_hold_before
let side_reset_step = side_reset_after - side_reset_before
let hold_step = hold_after - hold_before
let reset_step = reset_after - reset_before
let r_coupling = coupled_closed - coupled_open
print hold_step reset_step r_coupling side_hold_step side_reset_step
.endc
.end
