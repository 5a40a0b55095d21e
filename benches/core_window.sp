fosse-chop core window gain bench
.include $ROOT/cells/bias.spice
.include $ROOT/cells/cds.spice

vdd vdd 0 {vdd}
iref 0 iref 5u
vpd pd 0 0
vpdb pd_b 0 {vdd}

* bypass off
vbypass bypass 0 0
vbypass_b bypass_b 0 {vdd}

* differential drive through about the chopper's on resistance and the source
vicm vi 0 {vicm}
vdrive_p drive_p vi dc 0 ac 0.5
vdrive_n drive_n vi dc 0 ac -0.5
rsource_p drive_p ap 500
rsource_n drive_n an 500

xbias iref pd pd_b vcm vbn vbp vpc vnc vdd 0 bias
xcore ap an aop aon vcm bypass bypass_b pd pd_b vbn vbp vpc vnc vdd 0 core

* cds parked in its window, R and H open, with the next stage on the held outputs
vr r 0 0
vr_b r_b 0 {vdd}
vh h 0 0
vh_b h_b 0 {vdd}
xcds aop aon outp outn vcm r r_b h h_b vdd 0 cds
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10k 10meg
let window = v(aop) - v(aon)
let re = real(window)
let im = imag(window)
wrdata window.txt re im
.endc
.end
