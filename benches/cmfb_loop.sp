fosse-chop common-mode loop bench
* the loop is broken at the cmfb output
* the break lies inside core, so its parts are included here in place of the listed cell
.include $ROOT/cells/amp.spice
.include $ROOT/cells/servo.spice
.include $ROOT/cells/cmfb.spice

vdd vdd 0 {vdd}
vin vi 0 {vicm}
rip vi ap 1k
rin vi an 1k
iref 0 iref 5u
vpd pd 0 0
vpdb pd_b 0 {vdd}
vbyp byp 0 0
vbypb bypb 0 {vdd}

xbias iref pd pd_b vcm vbn vbp vpc vnc vdd 0 bias
xamp ap an aop aon fp fn sink_in vbn vbp vpc vnc vdd 0 amp
xservo aop aon fp fn byp bypb vbn vdd 0 servo
xcmfb aop aon vcm sink_out pd pd_b vbn vdd 0 cmfb

* tian probe
vprobe sink_in sink_out dc 0 ac 1
iprobe 0 sink_in dc 0 ac 0

* cds load: rswitch 1 ohm is R closed, 1e15 is R open
ccds_p aop xp 4.5p
ccds_n aon xn 4.5p
cx_p xp 0 20f
cx_n xn 0 20f
rswitch_p xp vcm 1
rswitch_n xn vcm 1

.control
set wr_singlescale
set wr_vecnames
let state = 0
while state < 2
  if state = 1
    alter rswitch_p = 1e15
    alter rswitch_n = 1e15
  end
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1 1g
  let tv = -v(sink_out)/v(sink_in)
  set voltage_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1 1g
  let ia = i(vprobe)
  let ti = ia/(1-ia)
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let re = real(t)
  let im = imag(t)
  if state = 0
    wrdata loop_r_closed.txt re im
  else
    wrdata loop_r_open.txt re im
  end
  let state = state + 1
end
.endc
.end
