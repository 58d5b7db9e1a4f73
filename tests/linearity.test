# Tests of the DNL and INL measurements
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl linearity.tcl]
set cases [file join $here cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# Ideal transition levels T1 to T511 for a ±1.2 V range, or another step and offset
proc staircase {{lsb 4.6875e-3} {offset 0.0}} {
    set levels {}
    for {set code 1} {$code <= 511} {incr code} {
        lappend levels [expr {-1.2 + $offset + $code * $lsb}]
    }
    return $levels
}

# Moves the level of a code by a share of an LSB
proc shift_level {levels code share {lsb 4.6875e-3}} {
    set index [expr {$code - 1}]
    lset levels $index [expr {[lindex $levels $index] + $share * $lsb}]
    return $levels
}

# Code 100 is 1.5 LSB wide, its neighbours 0.75 LSB. Code 300 is missing, its
# neighbours 1.5 LSB wide. The endpoints stay ideal.
proc wide_and_missing {} {
    set levels [staircase]
    set levels [shift_level $levels 100 -0.25]
    set levels [shift_level $levels 101 0.25]
    set levels [shift_level $levels 300 0.5]
    set levels [shift_level $levels 301 -0.5]
    return $levels
}

proc at_codes {values codes} {
    set result {}
    foreach code $codes {
        set value [lindex $values [expr {$code - 1}]]
        lappend result [format %.6f [expr {round($value * 1e6) / 1e6}]]
    }
    return $result
}

# reading levels

test read-levels-order {levels come back in code order, whatever the file order} -setup {
    set channel [file tempfile path]
    puts $channel "# code level_volts"
    for {set code 511} {$code >= 1} {incr code -1} {
        puts $channel "[format %03d $code] [expr {-1.2 + $code * 4.6875e-3}]"
    }
    close $channel
} -body {
    set levels [linearity::read_levels $path]
    list [llength $levels] [near [lindex $levels 0] -1.1953125] [near [lindex $levels 7] -1.1625] \
         [near [lindex $levels end] 1.1953125]
} -cleanup {
    file delete $path
} -result {511 1 1 1}

test read-levels-missing-file {a missing levels file fails} -body {
    linearity::read_levels [file join $cases levels_no_such_run.txt]
} -returnCodes error -match glob -result {no transition levels at *levels_no_such_run.txt}

test read-levels-incomplete {codes without a level fail} -body {
    linearity::read_levels [file join $cases levels_incomplete.txt]
} -returnCodes error -match glob -result {*levels_incomplete.txt: no level for 507 codes, first code 5}

test read-levels-repeated {a repeated code fails with both lines} -body {
    linearity::read_levels [file join $cases levels_repeated.txt]
} -returnCodes error -match glob -result {*levels_repeated.txt line 5: code 2 repeated (first on line 3)}

test read-levels-garbled {a garbled level fails with its line} -body {
    linearity::read_levels [file join $cases levels_garbled.txt]
} -returnCodes error -match glob -result {*levels_garbled.txt line 3: not a level in volts: -1.19O6250}

test read-levels-no-level {a code without its level fails} -body {
    linearity::read_levels [file join $cases levels_no_level.txt]
} -returnCodes error -match glob -result {*levels_no_level.txt line 3: expected a code and a level, not '2'}

test read-levels-range {a code above 511 fails} -body {
    linearity::read_levels [file join $cases levels_out_of_range.txt]
} -returnCodes error -match glob -result {*levels_out_of_range.txt line 3: code 512 outside 1 to 511}

# DNL and INL

test ideal-staircase {an ideal staircase has no DNL or INL} -body {
    set levels [staircase]
    set dnl [linearity::dnl $levels]
    set inl [linearity::inl $levels]
    list [llength $dnl] [llength $inl] [near [linearity::worst $dnl] 0.0] [near [linearity::worst $inl] 0.0]
} -result {510 511 1 1}

test endpoint-gain-offset {gain and offset errors alone give no DNL or INL} -body {
    set levels [staircase 5.0e-3 0.03]
    list [near [linearity::worst [linearity::dnl $levels]] 0.0] \
         [near [linearity::worst [linearity::inl $levels]] 0.0]
} -result {1 1}

test dnl-wide-and-missing {a wide code reads +0.5, a missing one -1} -body {
    set dnl [linearity::dnl [wide_and_missing]]
    list [at_codes $dnl {98 99 100 101 102}] [at_codes $dnl {299 300 301}] \
         [format %.6f [linearity::worst $dnl]]
} -result {{0.000000 -0.250000 0.500000 -0.250000 0.000000} {0.500000 -1.000000 0.500000} 1.000000}

test dnl-wide-alone {the wide code alone is the worst} -body {
    set levels [shift_level [shift_level [staircase] 100 -0.25] 101 0.25]
    format %.6f [linearity::worst [linearity::dnl $levels]]
} -result 0.500000

test inl-wide-and-missing {INL follows the moved levels with their sign} -body {
    set inl [linearity::inl [wide_and_missing]]
    list [at_codes $inl {1 100 101 300 301 511}] [format %.6f [linearity::worst $inl]]
} -result {{0.000000 -0.250000 0.250000 0.500000 -0.500000 0.000000} 0.500000}

test dnl-reversed {a level below the one before it is a missing code of -1} -body {
    set levels [shift_level [staircase] 201 -1.2]
    at_codes [linearity::dnl $levels] {199 200 201}
} -result {0.000000 -1.000000 1.200000}

test dnl-count {levels of the wrong count fail} -body {
    linearity::dnl [lrange [staircase] 1 end]
} -returnCodes error -result {510 transition levels, expected 511}

test dnl-flat {levels that do not rise fail} -body {
    linearity::inl [lreverse [staircase]]
} -returnCodes error -match glob -result {transition levels do not rise*}

# worst

test worst-orders {the largest magnitude wins in either order and sign} -body {
    list [linearity::worst {-0.8 0.5}] [linearity::worst {0.5 -0.8}] \
         [linearity::worst {0.9 -0.4}] [linearity::worst {-0.4 0.9}]
} -result {0.8 0.8 0.9 0.9}

test worst-empty {no values fail} -body {
    linearity::worst {}
} -returnCodes error -match glob -result {no values*}

cleanupTests
