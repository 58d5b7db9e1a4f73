# SAR9 spectrum and SNDR of a coherent record of output codes

package require Tcl 8.6
package require math::fourier

namespace eval spectrum {
    variable codes 512
}

proc spectrum::power_of_two {count} {
    expr {$count >= 4 && ($count & ($count - 1)) == 0}
}

# Reads one code a line, with # lines as comments. Codes are read as decimal,
# because Tcl would take a leading zero for octal.
proc spectrum::read_codes {path length} {
    variable codes
    if {![string is integer -strict $length] || ![power_of_two $length]} {
        error "expected record length $length is not a power of two of at least 4"
    }
    if {![file exists $path]} {
        error "no code record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set record {}
    set number 0
    foreach line [split [string trimright $text] "\n"] {
        incr number
        set field [string trim $line]
        if {[string index $field 0] eq "#"} {
            continue
        }
        if {![regexp {^-?[0-9]+$} $field]} {
            error "$path line $number: not an integer code: '$field'"
        }
        set code [scan $field %d]
        if {$code < 0 || $code >= $codes} {
            error "$path line $number: code $field outside 0 to [expr {$codes - 1}]"
        }
        lappend record $code
    }

    if {[llength $record] == 0} {
        error "$path: no codes"
    }
    if {[llength $record] != $length} {
        error "$path: [llength $record] codes, expected $length"
    }
    return $record
}

# Single-sided power of each bin 0 to N/2 of the mean-removed record, in
# code units squared. No window, since the record is coherent. Bins other
# than DC and N/2 are doubled, so a sine of amplitude A reads A^2/2 and the
# bins add up to the record's variance.
proc spectrum::power_spectrum {values} {
    set count [llength $values]
    if {![power_of_two $count]} {
        error "record of $count values is not a power of two of at least 4"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set centred {}
    foreach value $values {
        lappend centred [expr {$value - $mean}]
    }

    set bins [math::fourier::dft $centred]
    set half [expr {$count / 2}]
    set scale [expr {1.0 / (double($count) * $count)}]
    set powers {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        lassign [lindex $bins $bin] real imaginary
        set power [expr {($real * $real + $imaginary * $imaginary) * $scale}]
        if {$bin != 0 && $bin != $half} {
            set power [expr {2.0 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

# Largest bin above DC
proc spectrum::signal_bin {values} {
    set powers [power_spectrum $values]
    set largest 1
    for {set bin 2} {$bin < [llength $powers]} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $largest]} {
            set largest $bin
        }
    }
    return $largest
}

proc spectrum::check_signal_bin {values expected} {
    set found [signal_bin $values]
    if {$found != $expected} {
        error "largest bin is $found, expected the signal in bin $expected"
    }
    return $found
}

# Signal bin over every other bin from 1 to N/2, in dB
proc spectrum::sndr_db {values signal} {
    set powers [power_spectrum $values]
    set half [expr {[llength $powers] - 1}]
    if {![string is integer -strict $signal] || $signal < 1 || $signal >= $half} {
        error "signal bin $signal lies outside 1 to [expr {$half - 1}]"
    }

    set signal_power [lindex $powers $signal]
    set other_power 0.0
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin != $signal} {
            set other_power [expr {$other_power + [lindex $powers $bin]}]
        }
    }
    if {$signal_power <= 0.0} {
        error "no power in signal bin $signal"
    }
    if {$other_power <= 0.0} {
        error "no power outside signal bin $signal"
    }
    return [expr {10.0 * log10($signal_power / $other_power)}]
}

# Time-domain reference for a record quantised from a known sine, given in
# code units: the sine's AC power over the mean square of each code's centre
# (code + 0.5) less the sine.
proc spectrum::signal_to_error_db {codes sine} {
    set count [llength $codes]
    if {$count == 0 || [llength $sine] != $count} {
        error "codes and sine differ in length ([llength $codes] and [llength $sine])"
    }
    set mean [expr {[tcl::mathop::+ {*}$sine] / double($count)}]
    set signal_power 0.0
    set error_power 0.0
    foreach code $codes value $sine {
        set signal_power [expr {$signal_power + ($value - $mean) ** 2}]
        set error_power [expr {$error_power + ($code + 0.5 - $value) ** 2}]
    }
    if {$signal_power <= 0.0 || $error_power <= 0.0} {
        error "no signal or no error power in the record"
    }
    return [expr {10.0 * log10($signal_power / $error_power)}]
}
