fosse-chop model fit: core transfer with one cds path in reset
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

* cds as in phi1: path a in reset, path b reading, samples, q and h parked, next stage on the held outputs
vra ra 0 {vdd}
vra_b ra_b 0 0
vrb rb 0 0
vrb_b rb_b 0 {vdd}
vsa sa 0 0
vsa_b sa_b 0 {vdd}
vsb sb 0 0
vsb_b sb_b 0 {vdd}
vq q 0 {vdd}
vq_b q_b 0 0
vh h 0 0
vh_b h_b 0 {vdd}
xcds aop aon outp outn vcm ra ra_b rb rb_b sa sa_b sb sb_b q q_b h h_b vdd 0 cds
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u

* test current, off in the transfer run
iprobe_p 0 aop dc 0 ac 0
iprobe_n 0 aon dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transfer from ap, an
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
