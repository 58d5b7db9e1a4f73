# Tests of the spectrum and SNDR measurements
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spectrum.tcl]
set cases [file join $here cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# Ideal 9-bit quantiser on a coherent sine of the given level in dBFS, full scale
# being the 512 codes. The phase offset keeps every sample off a transition;
# the generator checks that, so a change of figures cannot quietly break it.
proc quantised_sine {dbfs {bin 401} {length 1024} {phase 0.3}} {
    set pi [expr {acos(-1.0)}]
    set amplitude [expr {256.0 * 10.0 ** ($dbfs / 20.0)}]
    set codes {}
    set sine {}
    for {set n 0} {$n < $length} {incr n} {
        set value [expr {256.0 + $amplitude * sin(2.0 * $pi * $bin * $n / $length + $phase)}]
        if {abs($value - round($value)) < 1e-6} {
            error "sample $n sits on a transition at $value"
        }
        lappend sine $value
        lappend codes [expr {min(max(int(floor($value)), 0), 511)}]
    }
    return [list $codes $sine]
}

# reading records

test read-record-good {codes come back in order, comments skipped, leading zeros decimal} -body {
    spectrum::read_codes [file join $cases record_good.txt] 8
} -result {256 511 0 10 383 128 1 255}

test read-record-missing {a missing record fails} -body {
    spectrum::read_codes [file join $cases record_no_such_run.txt] 1024
} -returnCodes error -match glob -result {no code record at *record_no_such_run.txt}

test read-record-empty {a record of comments alone fails} -body {
    spectrum::read_codes [file join $cases record_empty.txt] 1024
} -returnCodes error -match glob -result {*record_empty.txt: no codes}

test read-record-garbled {a garbled line fails with its line} -body {
    spectrum::read_codes [file join $cases record_garbled.txt] 8
} -returnCodes error -match glob -result {*record_garbled.txt line 4: not an integer code: '25x'}

test read-record-range {a code above 511 fails with its line} -body {
    spectrum::read_codes [file join $cases record_out_of_range.txt] 8
} -returnCodes error -match glob -result {*record_out_of_range.txt line 3: code 512 outside 0 to 511}

test read-record-short {a short record fails} -body {
    spectrum::read_codes [file join $cases record_short.txt] 1024
} -returnCodes error -match glob -result {*record_short.txt: 6 codes, expected 1024}

test read-record-length {an expected length that is no power of two fails} -body {
    spectrum::read_codes [file join $cases record_good.txt] 1000
} -returnCodes error -result {expected record length 1000 is not a power of two of at least 4}

# power spectrum

test power-known {a sine of amplitude 3 reads 4.5, a Nyquist tone of 1 reads 1, DC goes} -body {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set n 0} {$n < 16} {incr n} {
        lappend record [expr {100.0 + 3.0 * cos(2.0 * $pi * 3 * $n / 16) + ($n % 2 ? -1.0 : 1.0)}]
    }
    set powers [spectrum::power_spectrum $record]
    set others 0.0
    foreach bin {0 1 2 4 5 6 7} {
        set others [expr {$others + [lindex $powers $bin]}]
    }
    list [llength $powers] [near [lindex $powers 3] 4.5] [near [lindex $powers 8] 1.0] [near $others 0.0]
} -result {9 1 1 1}

test power-length {a record that is no power of two fails} -body {
    spectrum::power_spectrum {1 2 3 4 5 6}
} -returnCodes error -match glob -result {record of 6 values is not a power of two*}

# SNDR

test sndr-known {tones at bin 1 and N/2 count against a sine at bin 3, DC does not} -body {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set n 0} {$n < 16} {incr n} {
        lappend record [expr {100.0 + 4.0 * sin(2.0 * $pi * 3 * $n / 16) \
            + cos(2.0 * $pi * $n / 16) + ($n % 2 ? -0.5 : 0.5)}]
    }
    near [spectrum::sndr_db $record 3] [expr {10.0 * log10(8.0 / 0.75)}]
} -result 1

test sndr-ideal {an ideal 9-bit sine at -0.5 dBFS: FFT and time domain agree, near 55.4 dB} -body {
    lassign [quantised_sine -0.5] codes sine
    set fft [spectrum::sndr_db $codes 401]
    set time_domain [spectrum::signal_to_error_db $codes $sine]
    list [near $fft $time_domain 0.05] [near $fft 55.4 0.5] [near $time_domain 55.4 0.5]
} -result {1 1 1}

test sndr-half-amplitude {half the amplitude reads about 6 dB lower} -body {
    lassign [quantised_sine -0.5] full
    lassign [quantised_sine [expr {-0.5 - 20.0 * log10(2.0)}]] half
    set drop [expr {[spectrum::sndr_db $full 401] - [spectrum::sndr_db $half 401]}]
    expr {$drop >= 5.5 && $drop <= 6.5}
} -result 1

test sndr-wrong-bin {the wrong signal bin reads far below the right one} -body {
    lassign [quantised_sine -0.5] codes
    expr {[spectrum::sndr_db $codes 403] < 0.0}
} -result 1

test sndr-no-signal {a record with no signal fails} -body {
    spectrum::sndr_db [lrepeat 16 256] 3
} -returnCodes error -result {no power in signal bin 3}

test sndr-bin-range {DC and N/2 are no signal bins} -body {
    lassign [quantised_sine -0.5 3 16] codes
    list [catch {spectrum::sndr_db $codes 0} message] $message \
         [catch {spectrum::sndr_db $codes 8} message] $message
} -result {1 {signal bin 0 lies outside 1 to 7} 1 {signal bin 8 lies outside 1 to 7}}

test time-domain-lengths {codes and sine of different length fail} -body {
    spectrum::signal_to_error_db {256 257} {256.2}
} -returnCodes error -match glob -result {codes and sine differ in length*}

# signal bin

test signal-bin-found {the largest bin is the signal} -body {
    lassign [quantised_sine -0.5] codes
    list [spectrum::signal_bin $codes] [spectrum::check_signal_bin $codes 401]
} -result {401 401}

test signal-bin-wrong {a signal in another bin than expected fails} -body {
    lassign [quantised_sine -0.5] codes
    spectrum::check_signal_bin $codes 400
} -returnCodes error -result {largest bin is 401, expected the signal in bin 400}

test signal-bin-swapped {digits swapped in the input frequency are caught} -body {
    lassign [quantised_sine -0.5 410] codes
    spectrum::check_signal_bin $codes 401
} -returnCodes error -result {largest bin is 410, expected the signal in bin 401}

cleanupTests
