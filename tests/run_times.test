# Tests of the run-time report
package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl run_times.tcl]

# A run folder whose command file is dated start and whose newest file end, in seconds
proc make_run {root name start end} {
    set folder [file join $root $name]
    file mkdir $folder
    foreach {file time} [list run.log.cmd $start run.sp $start run.log $end] {
        set path [file join $folder $file]
        close [open $path w]
        file mtime $path $time
    }
}

test runs-known {each run's minutes run from its command file to its newest file} -body {
    set root [makeDirectory known]
    make_run $root spec/power/tt 1000 2500
    make_run $root spec/dc_codes/tt 1060 1660
    make_run $root spec/dc_codes/tt_sample_1 1120 2020
    set result {}
    foreach run [run_times::runs $root] {
        lappend result [dict get $run name] [format %.1f [dict get $run minutes]]
    }
    set result
} -result {spec/power/tt 25.0 spec/dc_codes/tt 10.0 spec/dc_codes/tt_sample_1 15.0}

test benches-grouped {runs group by bench, the longer run first or last} -body {
    set result {}
    foreach order {{1000 1600 1100 2000} {1000 1900 1100 1700}} {
        set root [makeDirectory grouped[llength $result]]
        lassign $order a_start a_end b_start b_end
        make_run $root spec/ripple/tt $a_start $a_end
        make_run $root spec/ripple/ff_hot $b_start $b_end
        set minutes [dict get [run_times::benches [run_times::runs $root]] spec/ripple]
        lappend result [format %.1f [tcl::mathop::+ {*}$minutes]] \
            [format %.1f [tcl::mathfunc::max {*}$minutes]]
    }
    set result
} -result {25.0 15.0 25.0 15.0}

test runs-missing {a missing output folder fails} -body {
    run_times::runs [file join [temporaryDirectory] absent]
} -returnCodes error -match glob -result {no signoff output at *}

test runs-none {a folder without run folders fails} -body {
    set root [makeDirectory empty]
    file mkdir [file join $root spec power]
    run_times::runs $root
} -returnCodes error -match glob -result {no run folders under *}

cleanupTests
