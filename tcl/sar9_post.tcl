# Figures of the SAR9 transistor benches from the tables their decks write
source [file join [file dirname [info script]] sar9_measure.tcl]
source [file join [file dirname [info script]] power_down.tcl]

proc run_table {file} {
    return [sar9::read_table [file join [sar9::setting SIGNOFF_DIR] $file]]
}

proc report_conversions {conversions vref} {
    set index 0
    foreach conversion $conversions {
        incr index
        set vdiff [dict get $conversion vdiff]
        puts [format "conversion %d: input %+.5f V, code %3d, ideal %3d" $index $vdiff \
            [dict get $conversion code] [sar9::ideal_code $vdiff $vref]]
    }
}

proc expect_count {conversions expected} {
    if {[llength $conversions] != $expected} {
        error "[llength $conversions] conversions completed, expected $expected"
    }
}

# A table's conversions, after checking their count and listing them
proc checked_conversions {table expected} {
    set conversions [sar9::conversions $table [sar9::setting SIGNOFF_VDD]]
    expect_count $conversions $expected
    report_conversions $conversions [sar9::setting SIGNOFF_VREF]
    return $conversions
}

proc run_conversions {file expected} {
    return [checked_conversions [run_table $file] $expected]
}

proc run_codes {file expected} {
    set codes {}
    foreach conversion [run_conversions $file $expected] {
        lappend codes [dict get $conversion code]
    }
    return $codes
}

# Each conversion's code less its ideal code
proc code_errors {conversions vref} {
    set errors {}
    foreach conversion $conversions {
        lappend errors [expr {[dict get $conversion code]
                              - [sar9::ideal_code [dict get $conversion vdiff] $vref]}]
    }
    return $errors
}

proc dc_codes {} {
    return [report_dc_codes [run_table dc_codes.txt]]
}

# The first conversion after the pd pulse, its code error and its count of cycles
proc report_wake {table conversions errors} {
    set wake [sar9::wake $table [sar9::setting SIGNOFF_VDD]]
    set index [lsearch -exact -real [lmap conversion $conversions {dict get $conversion done}] \
        [dict get $wake done]]
    if {$index < 0} {
        error [format "the first conversion after pd fell, done at %.2f us, was never read" \
            [expr {[dict get $wake done] * 1e6}]]
    }
    puts [format "wake: pd fell at %.2f us, first clock edge %.2f us, conversion %d done at\
        %.2f us, code %d" [expr {[dict get $wake fall] * 1e6}] [expr {[dict get $wake edge] * 1e6}] \
        [expr {$index + 1}] [expr {[dict get $wake done] * 1e6}] \
        [dict get [lindex $conversions $index] code]]
    puts "wake_error_lsb = [expr {abs([lindex $errors $index])}]"
    puts "wake_cycles = [dict get $wake cycles]"
}

# Prints the codes, the residues, the wake and the figures of a dc_codes table, and returns
# the conversions with each one's signed top-plate difference before decision 9 added as
# "difference".
proc report_dc_codes {table} {
    set conversions [checked_conversions $table 8]
    set errors [code_errors $conversions [sar9::setting SIGNOFF_VREF]]

    set differences [sar9::last_differences $table $conversions [sar9::setting SIGNOFF_VDD]]
    set residues {}
    set index 0
    foreach difference $differences {
        incr index
        set residue [expr {abs($difference)}]
        lappend residues $residue
        puts [format "conversion %d: residue %.4f mV before decision 9" $index [expr {$residue * 1e3}]]
    }
    puts "max_error_lsb = [sar9::max_abs $errors]"
    report_wake $table $conversions $errors
    puts "min_residue_mv = [format %.4f [expr {[sar9::smallest $residues] * 1e3}]]"

    return [lmap conversion $conversions difference $differences {
        dict set conversion difference $difference
    }]
}

# The first four conversions are clean and the next four rippled, on the same inputs.
proc ripple {} {
    set codes [run_codes ripple.txt 8]
    set clean [lrange $codes 0 3]
    set figures [sar9::ripple_shifts $clean [lrange $codes 4 7]]
    puts "max_code_shift_lsb = [dict get $figures max_code_shift_lsb]"
    puts "mean_shift_lsb = [dict get $figures mean_shift_lsb]"
    puts "clean_codes_successive = [sar9::successive $clean]"
}

# Four clean conversions, then four windows of the same four inputs, each under ripple
# of its own phase. The worst window is held to the limits.
proc ripple_phases {} {
    set codes [run_codes ripple_phases.txt 20]
    set clean [lrange $codes 0 3]
    set shifts {}
    set means {}
    foreach window {1 2 3 4} {
        set first [expr {4 * $window}]
        set figures [sar9::ripple_shifts $clean [lrange $codes $first [expr {$first + 3}]]]
        puts "window $window: largest shift [dict get $figures max_code_shift_lsb] LSB,\
            mean shift [dict get $figures mean_shift_lsb] LSB"
        lappend shifts [dict get $figures max_code_shift_lsb]
        lappend means [dict get $figures mean_shift_lsb]
    }
    puts "max_code_shift_lsb = [sar9::max_abs $shifts]"
    puts "mean_shift_lsb = [sar9::max_abs $means]"
    puts "clean_codes_successive = [sar9::successive $clean]"
}

proc sample_edges {table direction} {
    return [sar9::crossings [sar9::column $table time] [sar9::column $table sample] \
        [expr {0.5 * [sar9::setting SIGNOFF_VDD]}] $direction]
}

# The hold starts 1 us after sample falls, once the bottom plates sit on vref.
proc droop {} {
    set table [run_table droop.txt]
    set falls [sample_edges $table fall]
    if {[llength $falls] == 0} {
        error "sample never fell, so no hold was seen"
    }
    set start [expr {[lindex $falls 0] + 1e-6}]
    set droop [sar9::droop $table top_p top_n $start [expr {$start + 90e-6}]]
    puts "droop_mv = [format %.4f [expr {$droop * 1e3}]]"
}

# Codes more than 1 LSB from their ideal codes fail the run.
proc check_codes {conversions vref} {
    set wrong {}
    set index 0
    foreach conversion $conversions error [code_errors $conversions $vref] {
        incr index
        if {abs($error) > 1} {
            set code [dict get $conversion code]
            lappend wrong "conversion $index gave $code for [expr {$code - $error}]"
        }
    }
    if {[llength $wrong] > 0} {
        error "codes more than 1 LSB from their ideal codes: [join $wrong {, }]"
    }
}

# Four whole conversions, from one rising edge of sample to the fourth after it. The power
# counts only if the converter converted, so each conversion sampled in the window must give
# its ideal code within 1 LSB. Returns the window and the power, for the breakdown.
proc power_window {table} {
    set rises [sample_edges $table rise]
    if {[llength $rises] < 5} {
        error "[llength $rises] sample cycles began, five are needed for four conversions"
    }
    set from [lindex $rises 0]
    set to [lindex $rises 4]

    set window {}
    foreach conversion [sar9::conversions $table [sar9::setting SIGNOFF_VDD]] {
        set sampled [dict get $conversion sampled]
        if {$sampled > $from && $sampled < $to} {
            lappend window $conversion
        }
    }
    if {[llength $window] != 4} {
        error "[llength $window] conversions sampled in the power window were read, expected 4"
    }
    set vref [sar9::setting SIGNOFF_VREF]
    report_conversions $window $vref
    check_codes $window $vref

    set watts [sar9::average_power $table {vdd_source vsupply#branch vref_source vreference#branch} \
        $from $to]
    puts "total_nw = [format %.2f [expr {$watts * 1e9}]]"
    return [dict create from $from to $to watts $watts conversions $window]
}

# After the window, pd rises just after done and the ring parks. The three cycles from done's
# fall to the closed gate and four cycles of sleep, one cycle after the gate closed, give the
# power at one conversion a millisecond.
proc power {} {
    set table [run_table power.txt]
    set supply [sar9::setting SIGNOFF_VDD]
    set figures [power_window $table]
    set from [dict get $figures from]
    set to [dict get $figures to]
    set conversion_energy [expr {[dict get $figures watts] * ($to - $from) / 4}]

    set pd_rise [power_down::pd_rise $table $supply]
    set sleep [power_down::sleep_window $table $supply $pd_rise 1 4]
    set first [dict get $sleep first]
    set closed [dict get $sleep closed]
    set clock_period [expr {($closed - $first) / 3.0}]
    set last [lindex [dict get $figures conversions] end]
    if {abs([dict get $last read] - $first) > 0.1 * $clock_period} {
        error [format "done fell at %.3f us, not with the first clock edge after pd, at %.3f us" \
            [expr {[dict get $last read] * 1e6}] [expr {$first * 1e6}]]
    }
    power_down::check_parked $table $closed [dict get $sleep to] $supply [dict get $last code]

    set rails {vdd_source vsupply#branch vref_source vreference#branch}
    set wind_down_energy [expr {[sar9::average_power $table $rails $first $closed] * ($closed - $first)}]
    set sleep_figures [rail_figures $table [dict get $sleep from] [dict get $sleep to]]
    set sleep_power [dict get $sleep_figures power]
    puts [format "sleep from %.0f to %.0f us, halves %.3f and %.3f nW" \
        [expr {[dict get $sleep from] * 1e6}] [expr {[dict get $sleep to] * 1e6}] \
        {*}[lmap half [dict get $sleep_figures halves] {expr {$half * 1e9}}]]
    set duty [power_down::duty_power $conversion_energy $wind_down_energy $sleep_power 1e-3 $clock_period]

    puts [format "conversion_pj = %.3f" [expr {$conversion_energy * 1e12}]]
    puts [format "wind_down_pj = %.3f" [expr {$wind_down_energy * 1e12}]]
    puts [format "sleep_nw = %.3f" [expr {$sleep_power * 1e9}]]
    puts [format "duty_nw = %.3f" [expr {$duty * 1e9}]]
    return $figures
}

# Sleep two cycles after the clock gate closed, four whole cycles with the clock running. The
# conversion that pd abandoned must raise no done and leave dout as reset left it. The two
# halves of the window must agree within 5 %, or the rails have not settled.
proc sleep_power {} {
    set table [run_table sleep_power.txt]
    set supply [sar9::setting SIGNOFF_VDD]

    set pd_rise [power_down::pd_rise $table $supply]
    set falls [sample_edges $table fall]
    if {[llength $falls] == 0 || [lindex $falls 0] > $pd_rise} {
        error "no conversion began before pd rose"
    }
    set done_rises [power_down::rises $table done $supply]
    if {[llength $done_rises] > 0} {
        error [format "done rose at %.3f us for an abandoned conversion" [expr {[lindex $done_rises 0] * 1e6}]]
    }

    set sleep [power_down::sleep_window $table $supply $pd_rise 2 4]
    power_down::check_parked $table [dict get $sleep closed] [dict get $sleep to] $supply 0

    set from [dict get $sleep from]
    set to [dict get $sleep to]
    set figures [rail_figures $table $from $to]
    set power [dict get $figures power]
    lassign [dict get $figures halves] first second
    if {abs($first - $second) > 0.05 * abs($power)} {
        error [format "sleep: %.4g and %.4g nW in the two halves, not settled" \
            [expr {$first * 1e9}] [expr {$second * 1e9}]]
    }
    puts [format "sleep from %.0f to %.0f us, halves %.3f and %.3f nW" [expr {$from * 1e6}] \
        [expr {$to * 1e6}] [expr {$first * 1e9}] [expr {$second * 1e9}]]
    foreach name {supply reference} {
        puts [format "%s_na = %.4f" $name [expr {[dict get $figures $name] * 1e9}]]
    }
    puts [format "sleep_nw = %.4f" [expr {$power * 1e9}]]
}

# One conversion a millisecond: the period runs from the first done rise to the second, and
# the sleep between them must show the parked ring.
proc duty_power {} {
    set table [run_table duty_power.txt]
    set supply [sar9::setting SIGNOFF_VDD]
    set conversions [checked_conversions $table 2]
    check_codes $conversions [sar9::setting SIGNOFF_VREF]

    set done_rises [power_down::rises $table done $supply]
    lassign $done_rises from to
    if {abs($to - $from - 1e-3) > 1e-5} {
        error [format "done rose %.3f us apart, not one millisecond" [expr {($to - $from) * 1e6}]]
    }

    set pd_rises [power_down::rises $table pd $supply]
    if {[llength $pd_rises] == 0 || [lindex $pd_rises 0] > $to} {
        error "pd did not rise after the first conversion"
    }
    set pd_falls [sar9::crossings [sar9::column $table time] [sar9::column $table pd] \
        [expr {0.5 * $supply}] fall]
    set wake [sar9::first_after $pd_falls [lindex $pd_rises 0]]
    if {$wake eq ""} {
        error "pd never fell for the second conversion"
    }
    set clock_period [expr {($to - $from) / 100.0}]
    set cycles [expr {int(($wake - [lindex $pd_rises 0]) / $clock_period) - 6}]
    set sleep [power_down::sleep_window $table $supply [lindex $pd_rises 0] 1 $cycles]
    power_down::check_parked $table [dict get $sleep closed] [dict get $sleep to] $supply \
        [dict get [lindex $conversions 0] code]

    set rails {vdd_source vsupply#branch vref_source vreference#branch}
    set sleep_power [dict get [rail_figures $table [dict get $sleep from] [dict get $sleep to]] power]
    puts [format "sleep from %.0f to %.0f us: %.3f nW" [expr {[dict get $sleep from] * 1e6}] \
        [expr {[dict get $sleep to] * 1e6}] [expr {$sleep_power * 1e9}]]
    set watts [sar9::average_power $table $rails $from $to]
    puts [format "period from %.3f to %.3f us" [expr {$from * 1e6}] [expr {$to * 1e6}]]
    puts [format "sleep_nw = %.3f" [expr {$sleep_power * 1e9}]]
    puts [format "duty_nw = %.3f" [expr {$watts * 1e9}]]
}

# A level read from the table, which must lie within 10 % of a rail
proc rail_level {table name at supply} {
    set level [sar9::value_at [sar9::column $table time] [sar9::column $table $name] $at]
    if {$level > 0.1 * $supply && $level < 0.9 * $supply} {
        error [format "%s is at %.3f V at %.1f us, between the rails" $name $level [expr {$at * 1e6}]]
    }
    return [expr {$level > 0.5 * $supply}]
}

# The stopped converter must sit in the bit cycle where its clock stopped, with every decision
# taken so far on the ideal code's bits. In the low state the comparator has taken decision k
# as well, so the window checks one bit more.
proc check_stopped_state {table window supply decided_extra} {
    lassign $window from to
    set found {}
    foreach at [list $from $to] {
        if {[rail_level $table sample $at $supply] || ![rail_level $table conv $at $supply]} {
            error [format "the converter is not in a bit cycle at %.1f us" [expr {$at * 1e6}]]
        }
        set cycles {}
        foreach k {1 2 3 4 5 6 7 8 9} {
            if {[rail_level $table st$k $at $supply]} {
                lappend cycles $k
            }
        }
        if {[llength $cycles] != 1} {
            error [format "%d st lines are high at %.1f us" [llength $cycles] [expr {$at * 1e6}]]
        }
        lappend found [lindex $cycles 0]
    }
    if {[lindex $found 0] != [lindex $found 1]} {
        error "the cycle moved from [lindex $found 0] to [lindex $found 1] with the clock stopped"
    }
    set cycle [lindex $found 0]

    set times [sar9::column $table time]
    set sample_falls [sar9::crossings $times [sar9::column $table sample] [expr {0.5 * $supply}] fall]
    if {[llength $sample_falls] == 0} {
        error "sample never fell, so no conversion began"
    }
    set sampled [lindex $sample_falls end]
    set vdiff [expr {[sar9::value_at $times [sar9::column $table vin_p] $sampled]
                     - [sar9::value_at $times [sar9::column $table vin_n] $sampled]}]
    set ideal [sar9::ideal_code $vdiff [sar9::setting SIGNOFF_VREF]]
    for {set decision 1} {$decision < $cycle + $decided_extra} {incr decision} {
        set bit [expr {9 - $decision}]
        if {[rail_level $table bit$bit $to $supply] != (($ideal >> $bit) & 1)} {
            error [format "decision %d reads %d at %.1f us, but code %d needs %d" $decision \
                [rail_level $table bit$bit $to $supply] [expr {$to * 1e6}] $ideal \
                [expr {($ideal >> $bit) & 1}]]
        }
    }
    return $cycle
}

# Average supply and reference currents and power over a window, and the power of each half
proc rail_figures {table from to} {
    set times [sar9::column $table time]
    set figures [dict create]
    foreach {name current} {supply vsupply#branch reference vreference#branch} {
        set delivered [lmap value [sar9::column $table $current] {expr {-$value}}]
        dict set figures $name [expr {[sar9::integral $times $delivered $from $to] / ($to - $from)}]
    }
    set rails {vdd_source vsupply#branch vref_source vreference#branch}
    set middle [expr {0.5 * ($from + $to)}]
    dict set figures power [sar9::average_power $table $rails $from $to]
    dict set figures halves [list [sar9::average_power $table $rails $from $middle] \
        [sar9::average_power $table $rails $middle $to]]
    return $figures
}

# The clock stops high after its last rising edge and low after its last falling edge. Each
# state is read from 50 us after its edge, the high one up to 1 us before the falling edge,
# and counts only if its two halves agree within 2 %.
proc static_power {} {
    set table [run_table static_power.txt]
    set supply [sar9::setting SIGNOFF_VDD]
    set settle 50e-6
    set shortest 20e-6

    set times [sar9::column $table time]
    set clock [sar9::column $table clk]
    set rises [sar9::crossings $times $clock [expr {0.5 * $supply}] rise]
    set falls [sar9::crossings $times $clock [expr {0.5 * $supply}] fall]
    if {[llength $rises] == 0 || [llength $falls] == 0} {
        error "the clock never ran"
    }
    set stop_high [lindex $rises end]
    set stop_low [lindex $falls end]
    if {$stop_low < $stop_high + $settle + $shortest + 1e-6} {
        error [format "the clock stayed high for only %.1f us" [expr {($stop_low - $stop_high) * 1e6}]]
    }
    set windows [dict create \
        high [list [expr {$stop_high + $settle}] [expr {$stop_low - 1e-6}]] \
        low [list [expr {$stop_low + $settle}] [lindex $times end]]]
    if {[lindex [dict get $windows low] 1] - [lindex [dict get $windows low] 0] < $shortest} {
        error [format "the run ended %.1f us after the clock stopped low" \
            [expr {([lindex $times end] - $stop_low) * 1e6}]]
    }

    set powers {}
    foreach state {high low} extra {0 1} {
        set window [dict get $windows $state]
        set cycle [check_stopped_state $table $window $supply $extra]
        set figures [rail_figures $table {*}$window]
        set power [dict get $figures power]
        lassign [dict get $figures halves] first second
        if {abs($first - $second) > 0.02 * abs($power)} {
            error [format "clock stopped %s: %.4g and %.4g nW in the two halves, not settled" \
                $state [expr {$first * 1e9}] [expr {$second * 1e9}]]
        }
        puts [format "clock stopped %s in cycle %d, %.0f to %.0f us" $state $cycle \
            {*}[lmap at $window {expr {$at * 1e6}}]]
        puts [format "static_%s_nw = %.4f" $state [expr {$power * 1e9}]]
        puts [format "supply_%s_na = %.4f" $state [expr {[dict get $figures supply] * 1e9}]]
        puts [format "reference_%s_na = %.4f" $state [expr {[dict get $figures reference] * 1e9}]]
        lappend powers $power
    }
    puts [format "static_nw = %.4f" [expr {[tcl::mathfunc::max {*}$powers] * 1e9}]]
}

# Run as a post script, or sourced by the dc_codes command bench
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set benches {dc_codes ripple ripple_phases droop power static_power sleep_power duty_power}
    set bench [lindex $argv 0]
    if {$bench ni $benches} {
        puts stderr "usage: sar9_post.tcl [join $benches |]"
        exit 2
    }
    if {[catch {$bench} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
}
