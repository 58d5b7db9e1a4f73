# Sequencer through the stock OpenROAD flow, timed after it at each corner alone
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set design sar_sequencer
set results [file join $work results sky130hd $design base]
set reports [file join $work reports sky130hd $design base]
set config [file join $root flow config.mk]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Flow
# make runs from build/flow, because some steps write into their working folder.
file delete -force $work
file mkdir $work
cd $work
set ::env(TMPDIR) /tmp
set ::env(TERM) xterm
set start [clock seconds]
if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=1 \
        finish >& [file join $work flow.log]}]} {
    fail "the flow failed, see [file join $work flow.log]"
}
puts stderr "flow: [expr {[clock seconds] - $start}] s"
foreach file {6_final.odb 6_final.gds 6_final.v 6_final.spef} {
    if {![file isfile [file join $results $file]]} { fail "no $file" }
}

# Routing violations
set metrics [read_text [file join $work logs sky130hd $design base 5_2_route.json]]
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![regexp "\"$key\": (\\d+)" $metrics -> count]} { fail "no $key in 5_2_route.json" }
    incr violations $count
}

# Timing, one corner loaded at a time
# The corners' Liberty files are the ones that config.mk gave the flow.
set corners {}
foreach corner {slow fast} {
    set variable [string toupper $corner]_LIB_FILES
    set library [exec make -s --no-print-directory -f $config -f - print DESIGN_CONFIG=$config \
        << "print:\n\t@echo \$($variable)\n"]
    if {[llength $library] != 1 || ![file isfile $library]} { fail "$variable is not one file: $library" }
    dict set corners $corner $library
}
set timing {
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1
read_liberty @LIBRARY@
read_verilog @RESULTS@/6_final.v
link_design @DESIGN@
read_spef @RESULTS@/6_final.spef
set ::clock_tree_built 1
read_sdc @SDC@
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "worst setup [format %.4f [worst_slack -max]]"
puts "worst hold [format %.4f [worst_slack -min]]"
}

set setup_slack {}
set hold_slack {}
dict for {corner library} $corners {
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    puts $channel [string map [list @LIBRARY@ $library @RESULTS@ $results @DESIGN@ $design \
        @SDC@ [file join $root flow constraint.sdc]] $timing]
    close $channel

    set log [file join $work sta_$corner.log]
    if {[catch {exec sta -no_init -exit $script >& $log}]} {
        fail "$corner timing failed, see $log"
    }
    set text [read_text $log]
    if {[regexp -line {^(Error|\[ERROR).*} $text line]} { fail "$corner: $line" }
    if {![regexp {check_setup begin\n(.*)check_setup end} $text -> unchecked]} {
        fail "$corner: no check_setup result in $log"
    }
    if {[string trim $unchecked] ne ""} { fail "$corner: constraints incomplete\n$unchecked" }
    if {![regexp {worst setup (-?[0-9.]+)} $text -> setup]
        || ![regexp {worst hold (-?[0-9.]+)} $text -> hold]} {
        fail "$corner: no slack in $log"
    }
    puts stderr "flow: $corner setup $setup ns, hold $hold ns"
    lappend setup_slack $setup
    lappend hold_slack $hold
}

puts "route_violations = $violations"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup_slack]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold_slack]"
