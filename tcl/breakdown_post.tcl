# Each block's share of the power row, from the tables of the power breakdown bench
source [file join [file dirname [info script]] sar9_post.tcl]

namespace eval breakdown {
    variable rail_voltages {vdd vdd_source vref vref_source}
    variable tolerance 0.05
}

# The generator's list of sources, one a line: vector, rail, parent subcircuit, instance path, cell
proc breakdown::read_sources {path} {
    variable rail_voltages
    if {![file exists $path]} {
        error "no list of sources at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set sources {}
    set seen [dict create]
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "$path line $number: [llength $fields] fields, expected 5"
        }
        lassign $fields vector rail parent instance cell
        if {![dict exists $rail_voltages $rail]} {
            error "$path line $number: unknown rail $rail"
        }
        if {[dict exists $seen $vector]} {
            error "$path line $number: $vector listed twice"
        }
        dict set seen $vector 1
        lappend sources [dict create vector $vector rail $rail parent $parent instance $instance cell $cell]
    }
    if {[llength $sources] == 0} {
        error "$path lists no source"
    }
    return $sources
}

# Energy that each source passes between two times, as the integral of its rail's voltage
# times its current. The table is read a line at a time, since it holds a column for every
# block. Each source is a pair of columns, its rail's voltage and its own current.
proc breakdown::energies {path sources from to} {
    if {$to <= $from} {
        error "window from $from to $to is empty"
    }
    if {![file exists $path]} {
        error "no ngspice output at $path"
    }
    set channel [open $path r]
    set names [regexp -all -inline {\S+} [gets $channel]]
    if {[lindex $names 0] ne "time"} {
        close $channel
        error "$path: header does not start with time"
    }
    set missing {}
    set voltage_indices {}
    set current_indices {}
    foreach {voltage current} $sources {
        foreach name [list $voltage $current] {
            if {$name ni $names && $name ni $missing} {
                lappend missing $name
            }
        }
        lappend voltage_indices [lsearch -exact $names $voltage]
        lappend current_indices [lsearch -exact $names $current]
    }
    if {[llength $missing] > 0} {
        close $channel
        error "$path has no column [join $missing {, }]"
    }

    set width [llength $names]
    set totals [lrepeat [llength $current_indices] 0.0]
    set previous_time ""
    set previous_powers {}
    set first ""
    set last ""
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != $width} {
            close $channel
            error "$path line $number: not a row of $width numbers"
        }
        set time [lindex $line 0]
        if {![string is double -strict $time]} {
            close $channel
            error "$path line $number: not a number: $time"
        }
        set powers {}
        foreach voltage_index $voltage_indices current_index $current_indices {
            set voltage [lindex $line $voltage_index]
            set current [lindex $line $current_index]
            if {![string is double -strict $voltage] || ![string is double -strict $current]} {
                close $channel
                error "$path line $number: not a number in a source's columns"
            }
            lappend powers [expr {$voltage * $current}]
        }
        if {$first eq ""} {
            set first $time
        } else {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            if {$right > $left} {
                set span [expr {$time - $previous_time}]
                set at_left [expr {($left - $previous_time) / $span}]
                set at_right [expr {($right - $previous_time) / $span}]
                set weight_previous [expr {0.5 * ($right - $left) * (2.0 - $at_left - $at_right)}]
                set weight_next [expr {0.5 * ($right - $left) * ($at_left + $at_right)}]
                set totals [lmap total $totals before $previous_powers after $powers {
                    expr {$total + $weight_previous * $before + $weight_next * $after}
                }]
            }
        }
        set last $time
        set previous_time $time
        set previous_powers $powers
    }
    close $channel
    if {$first eq "" || $from < $first || $to > $last} {
        error "window $from to $to lies outside the run in $path"
    }
    return $totals
}

# The plan's power groups. A cell that none of them names is shown under its own name.
proc breakdown::group {rail parent cell} {
    if {$rail eq "vref"} {
        return reference
    }
    switch -glob -- $cell {
        sar_sequencer_gates {return sequencer}
        comparator {return comparator}
        sky130_fd_sc_hd__* {return kit_buffers}
        ssi_mux4 {return muxes}
        ssi_latch {return register}
        sampler {return sampler}
        tswitch {return tswitches}
        ssi {
            switch -- $parent {
                sar_switches {return switch_control}
                sar_register {return register}
            }
        }
    }
    return $cell
}

# Sums of the parts by group, in the plan's order, then any others
proc breakdown::group_sums {sources watts} {
    set sums [dict create]
    foreach name {reference sequencer comparator kit_buffers muxes switch_control register
        sampler tswitches} {
        dict set sums $name 0.0
    }
    foreach source $sources part $watts {
        set name [group [dict get $source rail] [dict get $source parent] [dict get $source cell]]
        if {![dict exists $sums $name]} {
            dict set sums $name 0.0
        }
        dict set sums $name [expr {[dict get $sums $name] + $part}]
    }
    return $sums
}

# The parts must add up to the rails' total, which a missed block, a doubled part or a source
# turned round would upset.
proc breakdown::check_sum {parts total} {
    variable tolerance
    if {$total <= 0} {
        error "the rails deliver no power ($total W)"
    }
    set share [expr {($parts - $total) / $total}]
    if {abs($share) > $tolerance} {
        error [format "the parts add up to %.2f nW against %.2f nW from the rails, %+.1f %%" \
            [expr {$parts * 1e9}] [expr {$total * 1e9}] [expr {100 * $share}]]
    }
    return $share
}

proc breakdown::report {sources_path} {
    variable rail_voltages
    set sources [read_sources $sources_path]
    set window [power_window [run_table power.txt]]
    set from [dict get $window from]
    set to [dict get $window to]
    set total [dict get $window watts]

    set pairs {}
    foreach source $sources {
        lappend pairs [dict get $rail_voltages [dict get $source rail]] [dict get $source vector]
    }
    set energies [energies [file join [sar9::setting SIGNOFF_DIR] breakdown.txt] $pairs $from $to]
    set watts [lmap energy $energies {expr {$energy / ($to - $from)}}]

    foreach source $sources part $watts {
        puts [format "%10.3f nW  %-4s  %-40s %s" [expr {$part * 1e9}] [dict get $source rail] \
            [dict get $source instance] [dict get $source cell]]
    }
    dict for {name part} [group_sums $sources $watts] {
        puts [format "%s_nw = %.2f" $name [expr {$part * 1e9}]]
    }
    set parts [tcl::mathop::+ {*}$watts]
    puts [format "parts_nw = %.2f" [expr {$parts * 1e9}]]
    set share [check_sum $parts $total]
    puts [format "parts_off_total_pct = %.2f" [expr {100 * $share}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: breakdown_post.tcl SOURCES"
        exit 2
    }
    if {[catch {breakdown::report [lindex $argv 0]} message]} {
        puts stderr "power_breakdown: $message"
        exit 1
    }
}
