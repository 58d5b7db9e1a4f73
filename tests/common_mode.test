# Tests of the input common-mode measurement
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set common_mode_library 1
source [file join $here .. tcl common_mode_post.tcl]

test worst-both-orders {the larger error wins whichever comes first} -body {
    list [worst_by_common_mode {{0.45 1} {0.45 -3}}] [worst_by_common_mode {{0.45 -3} {0.45 1}}]
} -result {{450 3} {450 3}}

test worst-groups {each common mode keeps its own worst} -body {
    worst_by_common_mode {{0.15 0} {0.6 2} {1.05 -11} {0.6 -1}}
} -result {150 0 600 2 1050 11}

test worst-rounding {common modes a few microvolts apart share a group} -body {
    worst_by_common_mode {{0.599998 1} {0.600003 4}}
} -result {600 4}

test worst-empty {no conversions fail} -body {
    worst_by_common_mode {}
} -returnCodes error -result {no conversions to group}

test missing-run {a missing run folder fails} -body {
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_VREF) 1.2
    set ::env(SIGNOFF_DIR) [file join $here cases no_such_run]
    common_mode_errors
} -returnCodes error -match glob -result {no ngspice output at *}

cleanupTests
