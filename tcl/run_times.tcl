# Wall time of every bench run under a signoff output folder, from the run folders' files
package require Tcl 8.6

namespace eval run_times {}

# A run folder holds the command line that started it (*.cmd) and the logs that it wrote.
# The run starts with its earliest command file and ends with its newest file.
proc run_times::runs {root} {
    if {![file isdirectory $root]} {
        error "no signoff output at $root"
    }
    set runs {}
    set folders [list $root]
    while {[llength $folders] > 0} {
        set folder [lindex $folders 0]
        set folders [lrange $folders 1 end]
        lappend folders {*}[glob -nocomplain -type d -directory $folder *]
        set commands [glob -nocomplain -type f -directory $folder *.cmd]
        if {[llength $commands] == 0} {
            continue
        }
        set start [tcl::mathfunc::min {*}[lmap path $commands {file mtime $path}]]
        set end [tcl::mathfunc::max {*}[lmap path [glob -type f -directory $folder *] {
            file mtime $path
        }]]
        set name [string trimleft [string range $folder [string length $root] end] /]
        lappend runs [dict create name $name start $start minutes [expr {($end - $start) / 60.0}]]
    }
    if {[llength $runs] == 0} {
        error "no run folders under $root"
    }
    return [lsort -command {apply {{a b} {
        expr {[dict get $a start] - [dict get $b start]}
    }}} $runs]
}

# Runs grouped by their name less its last part, the bench
proc run_times::benches {runs} {
    set benches [dict create]
    foreach run $runs {
        set parts [file split [dict get $run name]]
        set bench [join [lrange $parts 0 end-1] /]
        if {$bench eq ""} {
            set bench [lindex $parts 0]
        }
        dict lappend benches $bench [dict get $run minutes]
    }
    return $benches
}

proc run_times::report {root} {
    set runs [runs $root]
    set origin [dict get [lindex $runs 0] start]
    puts [format "%-44s %8s %8s" run "start" "minutes"]
    foreach run $runs {
        puts [format "%-44s %8.1f %8.1f" [dict get $run name] \
            [expr {([dict get $run start] - $origin) / 60.0}] [dict get $run minutes]]
    }
    puts ""
    puts [format "%-20s %5s %8s %8s %8s" bench runs least most sum]
    set total 0.0
    dict for {bench minutes} [benches $runs] {
        set sum [tcl::mathop::+ {*}$minutes]
        set total [expr {$total + $sum}]
        puts [format "%-20s %5d %8.1f %8.1f %8.1f" $bench [llength $minutes] \
            [tcl::mathfunc::min {*}$minutes] [tcl::mathfunc::max {*}$minutes] $sum]
    }
    puts [format "run minutes in all: %.1f" $total]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/run_times.tcl SIGNOFF_OUTPUT_FOLDER"
        exit 2
    }
    if {[catch {run_times::report [lindex $argv 0]} message]} {
        puts stderr "run_times: $message"
        exit 1
    }
}
