# SAR9 DNL and INL from transition levels, by the endpoint method

package require Tcl 8.6

namespace eval linearity {
    variable codes 512
}

# Reads "code level_volts" lines for codes 1 to 511, in any order, with # lines
# as comments. Returns the levels in code order, T1 first. Codes are read as
# decimal, because Tcl would take a leading zero for octal.
proc linearity::read_levels {path} {
    variable codes
    set last [expr {$codes - 1}]
    if {![file exists $path]} {
        error "no transition levels at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [dict create]
    set number 0
    foreach line [split [string trimright $text] "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path line $number: expected a code and a level, not '[string trim $line]'"
        }
        lassign $fields code_text level_text
        if {![regexp {^[0-9]+$} $code_text]} {
            error "$path line $number: not an integer code: $code_text"
        }
        set code [scan $code_text %d]
        if {$code < 1 || $code > $last} {
            error "$path line $number: code $code_text outside 1 to $last"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $level_text]} {
            error "$path line $number: not a level in volts: $level_text"
        }
        set level [scan $level_text %g]
        if {abs($level) > 1e300} {
            error "$path line $number: level $level_text is not finite"
        }
        if {[dict exists $found $code]} {
            error "$path line $number: code $code repeated (first on line [lindex [dict get $found $code] 0])"
        }
        dict set found $code [list $number $level]
    }

    set levels {}
    set missing {}
    for {set code 1} {$code <= $last} {incr code} {
        if {[dict exists $found $code]} {
            lappend levels [lindex [dict get $found $code] 1]
        } else {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        error "$path: no level for [llength $missing] codes, first code [lindex $missing 0]"
    }
    return $levels
}

# Average step from T1 to T511
proc linearity::step {levels} {
    variable codes
    if {[llength $levels] != $codes - 1} {
        error "[llength $levels] transition levels, expected [expr {$codes - 1}]"
    }
    set step [expr {([lindex $levels end] - [lindex $levels 0]) / double($codes - 2)}]
    if {$step <= 0.0} {
        error "transition levels do not rise from code 1 to code [expr {$codes - 1}]"
    }
    return $step
}

# DNL of codes 1 to 510 in LSB. A code whose upper level does not exceed its
# lower one is missing and reads -1.
proc linearity::dnl {levels} {
    set step [step $levels]
    set result {}
    foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
        if {$upper <= $lower} {
            lappend result -1.0
        } else {
            lappend result [expr {($upper - $lower) / $step - 1.0}]
        }
    }
    return $result
}

# INL of codes 1 to 511 in LSB, 0 at both ends
proc linearity::inl {levels} {
    set step [step $levels]
    set first [lindex $levels 0]
    set result {}
    set index 0
    foreach level $levels {
        lappend result [expr {($level - $first) / $step - $index}]
        incr index
    }
    return $result
}

proc linearity::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}
