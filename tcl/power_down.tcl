# Power-down figures of the SAR9 benches
source [file join [file dirname [info script]] sar9_measure.tcl]

namespace eval power_down {}

# Average power of a converter that runs one conversion a period and sleeps for the rest of it.
# The conversion energy covers its ten running cycles and the wind-down energy the three that
# follow until the clock gate closes, 13 cycles in all. Energies in J, powers in W, times in s.
proc power_down::duty_power {conversion_energy wind_down_energy sleep_power period clock_period
                              {running_cycles 13}} {
    foreach {name value} [list "conversion energy" $conversion_energy \
                              "wind-down energy" $wind_down_energy "sleep power" $sleep_power \
                              period $period "clock period" $clock_period] {
        if {![string is double -strict $value] || [catch {expr {abs($value)}} magnitude]
            || $magnitude == Inf} {
            error "$name is not a number: $value"
        }
        if {$value < 0} {
            error "$name is negative: $value"
        }
    }
    if {$clock_period == 0 || $period == 0} {
        error "the period and the clock period must be positive"
    }
    # A period of exactly the running cycles is allowed to differ from them by rounding.
    set asleep [expr {$period - $running_cycles * $clock_period}]
    if {abs($asleep) < 1e-9 * $period} {
        set asleep 0.0
    }
    if {$asleep < 0} {
        error [format "a period of %g s is shorter than %d running cycles of %g s" \
            $period $running_cycles $clock_period]
    }
    return [expr {($conversion_energy + $wind_down_energy + $sleep_power * $asleep) / $period}]
}

proc power_down::rises {table name supply} {
    return [sar9::crossings [sar9::column $table time] [sar9::column $table $name] \
        [expr {0.5 * $supply}] rise]
}

# The only rise of pd in a run
proc power_down::pd_rise {table supply} {
    set pd [rises $table pd $supply]
    if {[llength $pd] != 1} {
        error "pd rose [llength $pd] times, expected once"
    }
    return [lindex $pd 0]
}

# The rising edge of clk that the clock gate held back after pd rose, and the sleep window of
# count whole cycles that starts settle cycles after it. pd rises mid-phase, so the first clock
# edge after it samples it, the second synchronises it, the third parks the ring, and the gate
# is closed by the fourth. Returns a dict of the first edge, the closed one, from and to.
proc power_down::sleep_window {table supply pd_rise settle count} {
    set clock [rises $table clk $supply]
    set gated {}
    foreach edge [rises $table core_clk $supply] {
        if {$edge > $pd_rise} {
            lappend gated $edge
        }
    }
    if {[llength $gated] == 0} {
        error "core_clk never rose after pd"
    }

    set after_pd {}
    foreach edge $clock {
        if {$edge > $pd_rise} {
            lappend after_pd $edge
        }
    }
    if {[llength $after_pd] < 4 + $settle + $count} {
        error [format "the run ends %d clock edges after pd rose, %d are needed" \
            [llength $after_pd] [expr {4 + $settle + $count}]]
    }
    set parking [lindex $after_pd 2]
    set closed [lindex $after_pd 3]
    set period [expr {$closed - $parking}]
    set first [expr {3 + $settle}]
    set from [lindex $after_pd $first]
    set to [lindex $after_pd [expr {$first + $count}]]

    set parking_seen 0
    foreach edge $gated {
        if {abs($edge - $parking) < 0.1 * $period} {
            set parking_seen 1
        }
        if {$edge > $parking + 0.5 * $period && $edge < $to + 0.5 * $period} {
            error [format "core_clk rose at %.3f us, after the ring should have parked at %.3f us" \
                [expr {$edge * 1e6}] [expr {$parking * 1e6}]]
        }
    }
    if {!$parking_seen} {
        error [format "core_clk did not rise with the parking edge at %.3f us" [expr {$parking * 1e6}]]
    }
    return [dict create first [lindex $after_pd 0] closed $closed from $from to $to]
}

# Every row from one time to another must show the parked ring: sample high, done and core_clk
# low, pd high, the top plates within 50 mV of ground and dout holding the given code.
proc power_down::check_parked {table from to supply code} {
    set times [sar9::column $table time]
    set columns {sample done core_clk pd top_p top_n}
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        lappend columns dout$bit
    }
    foreach name $columns {
        set values($name) [sar9::column $table $name]
    }
    set high [expr {0.9 * $supply}]
    set low [expr {0.1 * $supply}]

    set index -1
    foreach time $times {
        incr index
        if {$time < $from || $time > $to} {
            continue
        }
        set at [format "%.3f us" [expr {$time * 1e6}]]
        foreach name {sample pd} {
            if {[lindex $values($name) $index] < $high} {
                error "$name is low at $at in sleep"
            }
        }
        foreach name {done core_clk} {
            if {[lindex $values($name) $index] > $low} {
                error "$name is high at $at in sleep"
            }
        }
        foreach name {top_p top_n} {
            set level [lindex $values($name) $index]
            if {abs($level) > 0.05} {
                error [format "%s is at %.1f mV at %s in sleep, off ground" $name [expr {$level * 1e3}] $at]
            }
        }
        set levels {}
        for {set bit 8} {$bit >= 0} {incr bit -1} {
            lappend levels [lindex $values(dout$bit) $index]
        }
        set held [sar9::code_from_levels $levels $supply]
        if {$held != $code} {
            error "dout reads $held at $at in sleep, not $code"
        }
    }
}
