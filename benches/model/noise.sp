fosse-chop model fit: amplifier noise in the window
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* static copy as in the CDS window: chopper in phi1, R and H open, servo in place
vdd vdd 0 {vdd}
vicm vicm_node 0 {vicm}
vdiff vicm_node diff dc 0 ac 1
rsource_p diff inp 100
rsource_n vicm_node inn 100
iref vdd iref dc 5u
xchopper inp inn ap an vdd 0 0 vdd vdd 0 chopper
xcore ap an aop aon vcm 0 vdd 0 vdd vbn vbp vpc vnc vdd 0 core
xbias iref 0 vdd vcm vbn vbp vpc vnc vdd 0 bias
xcds aop aon outn outp vcm 0 vdd 0 vdd vdd 0 cds
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u

* X and the held outputs float with R and H open: a 1 Tohm shunt on every node gives them a DC level
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(aop, aon) vdiff dec 20 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
