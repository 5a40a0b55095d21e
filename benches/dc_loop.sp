fosse-chop dc servo loop bench
* the loop is broken differentially at the servo output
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

* bypass levels from resistor pairs, so that alter can flip them
rbypass_high byp vdd 1e15
rbypass_low byp 0 1
rbypass_b_high bypb vdd 1
rbypass_b_low bypb 0 1e15

xbias iref pd pd_b vcm vbn vbp vpc vnc vdd 0 bias
xamp ap an aop aon fp fn vsink vbn vbp vpc vnc vdd 0 amp
xservo aop aon sp sn byp bypb vbn vdd 0 servo
xcmfb aop aon vcm vsink pd pd_b vbn vdd 0 cmfb

* tian probe, half the stimulus on each side
vprobe_p fp sp dc 0 ac 0.5
vprobe_n fn sn dc 0 ac -0.5
iprobe_p 0 fp dc 0 ac 0
iprobe_n 0 fn dc 0 ac 0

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
while state < 4
  if state = 1
    alter rswitch_p = 1e15
    alter rswitch_n = 1e15
  end
  if state = 2
    alter rswitch_p = 1
    alter rswitch_n = 1
    alter rbypass_high = 1
    alter rbypass_low = 1e15
    alter rbypass_b_high = 1e15
    alter rbypass_b_low = 1
  end
  if state = 3
    alter rswitch_p = 1e15
    alter rswitch_n = 1e15
  end
  alter vprobe_p acmag=0.5
  alter vprobe_n acmag=-0.5
  alter iprobe_p acmag=0
  alter iprobe_n acmag=0
  ac dec 40 1 1g
  let tv = -(v(sp)-v(sn))/(v(fp)-v(fn))
  set voltage_plot = $curplot
  alter vprobe_p acmag=0
  alter vprobe_n acmag=0
  alter iprobe_p acmag=0.5
  alter iprobe_n acmag=-0.5
  ac dec 40 1 1g
  let ia = i(vprobe_p)-i(vprobe_n)
  let ti = ia/(1-ia)
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let re = real(t)
  let im = imag(t)
  if state = 0
    wrdata loop_r_closed.txt re im
  end
  if state = 1
    wrdata loop_r_open.txt re im
  end
  if state = 2
    wrdata loop_bypass_r_closed.txt re im
  end
  if state = 3
    wrdata loop_bypass_r_open.txt re im
  end
  let state = state + 1
end
.endc
.end
