set corner $::env(SEQ_CORNER)
set out $::env(SEQ_OUT)
set check [dict get {slow max fast min} $corner]
set name [dict get {max setup min hold} $check]

# routed design
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
set ::clock_tree_built 1
read_spef $::env(SEQ_SPEF)
read_sdc $::env(SEQ_SDC)
# the sdc sets loads after the first spef, and those are timed wrongly until it is read again
read_spef $::env(SEQ_SPEF)

# paths
set report $out/${name}_$corner.rpt
report_checks -path_delay $check -group_path_count 20 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 4 > $report
report_check_types -violators -digits 4 >> $report
check_setup -verbose >> $report

# worst slack
set slack [sta::worst_slack_cmd $check]
if {$slack > 1e29 || $slack < -1e29} { error "no constrained $name path at $corner" }
set file [open $report a]
puts $file "worst_slack $check [format %.4f [sta::time_sta_ui $slack]]"
close $file

# unrouted nets
if {$corner eq "slow"} {
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { puts "unrouted: [$net getName]"; incr unrouted }
  }
  set file [open $out/unrouted.rpt w]
  puts $file "unrouted_nets $unrouted"
  close $file
}
