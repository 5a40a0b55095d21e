fosse-chop model fit: core transfer over the window
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
iref 0 iref 5u
vpd pd 0 0
vpdb pd_b 0 {vdd}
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

* test current, off in the transfer run
iprobe_p 0 aop dc 0 ac 0
iprobe_n 0 aon dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transfer from ap, an with R open, as in the window
ac dec 20 100k 20meg
let re = real(v(aop) - v(aon))
let im = imag(v(aop) - v(aon))
wrdata core_transfer.txt re im

* output impedance from a differential test current, input held by the drive
alter vdrive_p ac=0
alter vdrive_n ac=0
alter iprobe_p ac=0.5
alter iprobe_n ac=-0.5
ac dec 20 100k 20meg
let re = real(v(aop) - v(aon))
let im = imag(v(aop) - v(aon))
wrdata core_impedance.txt re im
.endc
.end
