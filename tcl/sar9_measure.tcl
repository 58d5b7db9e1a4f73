# SAR9 measurements on ngspice wrdata tables

package require Tcl 8.6

namespace eval sar9 {
    variable bits 9
}

# A setting that signoff passes to a bench in the environment
proc sar9::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Reads a table written by wrdata with wr_singlescale and wr_vecnames set.
# Returns a dict from column name to its list of values.
proc sar9::read_table {path} {
    if {![file exists $path]} {
        error "no ngspice output at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 2} {
        error "$path: no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path: header does not start with time"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set width [llength $names]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number: [llength $fields] fields, expected $width"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: not a number: $field"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

proc sar9::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name in the table (has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# Times at which values cross threshold in the given direction, by linear interpolation
proc sar9::crossings {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous_value < $threshold && $value >= $threshold}]
        set falling [expr {$previous_value > $threshold && $value <= $threshold}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set share [expr {($threshold - $previous_value) / double($value - $previous_value)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

proc sar9::value_at {times values at} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$at < $first || $at > $last} {
        error "time $at lies outside the run ($first to $last)"
    }
    set index 0
    foreach time [lrange $times 1 end] {
        incr index
        if {$time >= $at} {
            set t0 [lindex $times [expr {$index - 1}]]
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            if {$time == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($time - $t0)}]
        }
    }
    return [lindex $values end]
}

# Code from output levels, MSB first. A level in the middle third of the
# supply is no logic level, so it stops the measurement.
proc sar9::code_from_levels {levels supply} {
    set code 0
    foreach level $levels {
        if {$level > 0.33 * $supply && $level < 0.67 * $supply} {
            error "output level $level V is neither 0 nor 1 at a $supply V supply"
        }
        set code [expr {2 * $code + ($level >= 0.5 * $supply)}]
    }
    return $code
}

# Offset-binary code of an ideal converter: 0 at -vref, 2^bits - 1 at +vref
proc sar9::ideal_code {vdiff vref} {
    variable bits
    set steps [expr {1 << $bits}]
    set code [expr {int(floor(($vdiff + $vref) / (2.0 * $vref) * $steps))}]
    return [expr {min(max($code, 0), $steps - 1)}]
}

proc sar9::code_centre {code vref} {
    variable bits
    set lsb [expr {2.0 * $vref / (1 << $bits)}]
    return [expr {($code + 0.5) * $lsb - $vref}]
}

proc sar9::max_abs {values} {
    if {[llength $values] == 0} {
        error "no values to take the largest of"
    }
    set largest [expr {abs([lindex $values 0])}]
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

proc sar9::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# First of the ascending times later than the given one, or an empty string
proc sar9::first_after {times after} {
    foreach time $times {
        if {$time > $after} {
            return $time
        }
    }
    return ""
}

# Conversions in a run: each result is read at done's falling edge, and its input is
# the differential source voltage where sample fell before done rose. An abandoned
# conversion never raises done and so gives no result.
proc sar9::conversions {table supply {done done} {sample sample} {inputs {vin_p vin_n}} {bit_prefix dout}} {
    variable bits
    set times [column $table time]
    set done_levels [column $table $done]
    set sample_levels [column $table $sample]
    set half [expr {0.5 * $supply}]

    set sample_falls [crossings $times $sample_levels $half fall]
    set done_rises [crossings $times $done_levels $half rise]
    set done_falls [crossings $times $done_levels $half fall]

    set result {}
    foreach rise $done_rises {
        set fall [first_after $done_falls $rise]
        if {$fall eq ""} {
            continue
        }
        set sampled ""
        foreach candidate $sample_falls {
            if {$candidate < $rise} {
                set sampled $candidate
            }
        }
        if {$sampled eq ""} {
            error "done rose at $rise with no sample cycle before it"
        }

        set levels {}
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            lappend levels [value_at $times [column $table $bit_prefix$bit] $fall]
        }
        lassign $inputs positive negative
        set vdiff [expr {[value_at $times [column $table $positive] $sampled]
                         - [value_at $times [column $table $negative] $sampled]}]
        lappend result [dict create sampled $sampled done $rise read $fall vdiff $vdiff \
            code [code_from_levels $levels $supply]]
    }
    return $result
}

# The wake from one pd pulse: whole clock cycles from the first rising edge of the clock after
# pd falls to the rise of done for the first conversion after it. done must rise on a clock
# edge. pd must fall at least a tenth of a cycle from any rising edge, since otherwise the
# table cannot tell which edge the synchroniser took it on. A fall in the middle of a phase lies
# a quarter of a cycle from the nearest rising edge.
proc sar9::wake {table supply {pd pd} {clock clk} {done done}} {
    set times [column $table time]
    set half [expr {0.5 * $supply}]

    set falls [crossings $times [column $table $pd] $half fall]
    if {[llength $falls] == 0} {
        error "$pd never fell, so no wake was seen"
    }
    if {[llength $falls] > 1} {
        error "$pd fell [llength $falls] times, expected once"
    }
    set fall [lindex $falls 0]

    set edges [crossings $times [column $table $clock] $half rise]
    set first [expr {[lsearch -bisect -real $edges $fall] + 1}]
    if {$first + 1 >= [llength $edges]} {
        error "$clock rose fewer than twice after $pd fell"
    }
    set period [expr {[lindex $edges [expr {$first + 1}]] - [lindex $edges $first]}]
    set nearest [expr {[lindex $edges $first] - $fall}]
    if {$first > 0} {
        set nearest [expr {min($nearest, $fall - [lindex $edges [expr {$first - 1}]])}]
    }
    if {$nearest < 0.1 * $period} {
        error [format "%s fell %.3f us from a rising edge of %s, too close to tell which edge\
            took it" $pd [expr {$nearest * 1e6}] $clock]
    }

    set rise [first_after [crossings $times [column $table $done] $half rise] $fall]
    if {$rise eq ""} {
        error "$done never rose after $pd fell"
    }
    set edge [lsearch -bisect -real $edges $rise]
    if {$edge < 0 || ($edge + 1 < [llength $edges]
                      && [lindex $edges [expr {$edge + 1}]] - $rise < $rise - [lindex $edges $edge])} {
        incr edge
    }
    set offset [expr {abs($rise - [lindex $edges $edge])}]
    if {$offset > 0.25 * $period} {
        error [format "%s rose %.3f us from the nearest rising edge of %s, not on an edge" \
            $done [expr {$offset * 1e6}] $clock]
    }

    return [dict create fall $fall edge [lindex $edges $first] done $rise \
        cycles [expr {$edge - $first}]]
}

# Trapezoidal integral between two times, with the end segments cut at the window
proc sar9::integral {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the run"
    }
    set total 0.0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set left [expr {max($previous_time, $from)}]
        set right [expr {min($time, $to)}]
        if {$right > $left} {
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set at_left [expr {$previous_value + $slope * ($left - $previous_time)}]
            set at_right [expr {$previous_value + $slope * ($right - $previous_time)}]
            set total [expr {$total + 0.5 * ($at_left + $at_right) * ($right - $left)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $total
}

# Average power drawn from rails between two times. Each rail is a pair of
# columns, its voltage and the current of its source, which ngspice counts
# as negative when the source delivers power.
proc sar9::average_power {table rails from to} {
    if {$to <= $from} {
        error "power window from $from to $to is empty"
    }
    set times [column $table time]
    set total 0.0
    foreach {voltage current} $rails {
        set power {}
        foreach v [column $table $voltage] i [column $table $current] {
            lappend power [expr {-$v * $i}]
        }
        set total [expr {$total + [integral $times $power $from $to]}]
    }
    return [expr {$total / ($to - $from)}]
}

# Magnitude of the change of a difference between two nodes
proc sar9::droop {table positive negative from to} {
    set times [column $table time]
    set plus [column $table $positive]
    set minus [column $table $negative]
    set start [expr {[value_at $times $plus $from] - [value_at $times $minus $from]}]
    set end [expr {[value_at $times $plus $to] - [value_at $times $minus $to]}]
    return [expr {abs($end - $start)}]
}

# Ripple figures from clean and rippled codes of the same inputs, in order
proc sar9::ripple_shifts {clean rippled} {
    if {[llength $clean] != [llength $rippled] || [llength $clean] == 0} {
        error "clean and rippled runs differ in length ([llength $clean] and [llength $rippled])"
    }
    set shifts {}
    foreach a $clean b $rippled {
        lappend shifts [expr {$b - $a}]
    }
    return [dict create max_code_shift_lsb [max_abs $shifts] \
        mean_shift_lsb [expr {abs([mean $rippled] - [mean $clean])}]]
}

proc sar9::successive {codes} {
    set previous ""
    foreach code $codes {
        if {$previous ne "" && $code != $previous + 1} {
            return 0
        }
        set previous $code
    }
    return 1
}

# Top-plate difference top_n - top_p before the last decision of each conversion, with its
# sign. Cycle 1 starts where sample falls and the next cycle 0 where it rises again, nine cycles
# later, so the comparator fires for decision 9 half a cycle before that rise. The difference is
# read a twentieth of a cycle earlier, after the last group has settled and before the
# comparator's kick.
proc sar9::last_differences {table conversions supply {positive top_p} {negative top_n} {sample sample}} {
    set times [column $table time]
    set plus [column $table $positive]
    set minus [column $table $negative]
    set rises [crossings $times [column $table $sample] [expr {0.5 * $supply}] rise]

    set differences {}
    foreach conversion $conversions {
        set sampled [dict get $conversion sampled]
        set next [first_after $rises $sampled]
        if {$next eq ""} {
            error "no sample cycle follows the conversion sampled at $sampled s"
        }
        set cycle [expr {($next - $sampled) / 9.0}]
        set at [expr {$next - 0.55 * $cycle}]
        lappend differences [expr {[value_at $times $minus $at] - [value_at $times $plus $at]}]
    }
    return $differences
}

# The same as magnitudes, the residues that the last decision resolves
proc sar9::last_residues {table conversions supply {positive top_p} {negative top_n} {sample sample}} {
    return [lmap difference [last_differences $table $conversions $supply $positive $negative $sample] {
        expr {abs($difference)}
    }]
}

proc sar9::smallest {values} {
    if {[llength $values] == 0} {
        error "no values to take the smallest of"
    }
    return [tcl::mathfunc::min {*}$values]
}
