# Tests of the SAR9 measurements
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sar9_measure.tcl]
set cases [file join $here cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# table reading

test read-good {columns come back by name} -body {
    set table [sar9::read_table [file join $cases table_good.txt]]
    list [dict keys $table] [lindex [dict get $table done] 1] [lindex [dict get $table sample] 2]
} -result {{time done sample} 1.80000000e+00 0.00000000e+00}

test read-missing {a missing ngspice output fails} -body {
    sar9::read_table [file join $cases no_such_run.txt]
} -returnCodes error -match glob -result {no ngspice output at *}

test read-garbled {a garbled number fails with its line} -body {
    sar9::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*line 3: not a number: 1.8000000#e+00}

test read-truncated {a short row fails} -body {
    sar9::read_table [file join $cases table_truncated.txt]
} -returnCodes error -match glob -result {*line 3: 2 fields, expected 3}

test read-no-header {a table without its header fails} -body {
    sar9::read_table [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result {*header does not start with time}

test read-empty {an empty output fails} -body {
    sar9::read_table [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {*no data rows}

test column-missing {a missing column is named} -body {
    sar9::column [dict create time {0 1}] done
} -returnCodes error -match glob -result {no column done *}

# edges and interpolation

test crossings-rise {a rising edge is found and interpolated} -body {
    sar9::crossings {0 1 2 3} {0 0 1.8 1.8} 0.9 rise
} -result 1.5

test crossings-fall {a falling edge is not taken for a rising one} -body {
    list [sar9::crossings {0 1 2 3 4} {0 1.8 1.8 0 0} 0.9 fall] \
         [sar9::crossings {0 1 2 3 4} {0 1.8 1.8 0 0} 0.9 rise]
} -result {2.5 0.5}

test value-at {linear interpolation between points} -body {
    sar9::value_at {0 1e-6 2e-6} {0 1.0 3.0} 1.5e-6
} -result 2.0

test value-at-outside {a time outside the run fails} -body {
    sar9::value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {time 2 lies outside*}

# codes

test code-msb-first {the first level is the MSB} -body {
    list [sar9::code_from_levels {1.8 0 0 0 0 0 0 0 0} 1.8] \
         [sar9::code_from_levels {0 0 0 0 0 0 0 0 1.8} 1.8] \
         [sar9::code_from_levels {1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0} 1.8]
} -result {256 1 510}

test code-mid-level {a level between the rails fails} -body {
    sar9::code_from_levels {1.8 0.9 0} 1.8
} -returnCodes error -match glob -result {output level 0.9 V is neither*}

test ideal-code-points {ideal codes at known inputs} -body {
    list [sar9::ideal_code -1.2 1.2] [sar9::ideal_code 0.0 1.2] [sar9::ideal_code -0.001 1.2] \
         [sar9::ideal_code 0.6 1.2] [sar9::ideal_code -0.6 1.2] [sar9::ideal_code 1.2 1.2]
} -result {0 256 255 384 128 511}

test ideal-code-centres {each code centre gives its own code} -body {
    set wrong {}
    foreach code {0 1 127 254 255 256 257 384 510 511} {
        if {[sar9::ideal_code [sar9::code_centre $code 1.2] 1.2] != $code} {
            lappend wrong $code
        }
    }
    set wrong
} -result {}

test code-centre-lsb {one LSB is 4.6875 mV at 1.2 V} -body {
    near [expr {[sar9::code_centre 257 1.2] - [sar9::code_centre 256 1.2]}] 4.6875e-3 1e-12
} -result 1

# worst and mean

test max-abs-orders {the largest magnitude wins in any order} -body {
    list [sar9::max_abs {1 -3 2}] [sar9::max_abs {2 1 -3}] [sar9::max_abs {-1 3 -2}]
} -result {3 3 3}

test max-abs-empty {no values fail} -body {
    sar9::max_abs {}
} -returnCodes error -match glob -result {no values*}

test mean-values {the mean of known values} -body {
    sar9::mean {254 255 256 258}
} -result 255.75

# ripple figures

test ripple-lowered {codes that all fall by 1 LSB give a mean shift of +1} -body {
    set figures [sar9::ripple_shifts {254 255 256 257} {253 254 255 256}]
    list [dict get $figures max_code_shift_lsb] [dict get $figures mean_shift_lsb]
} -result {1 1.0}

test ripple-raised {codes that rise give the same magnitudes} -body {
    set figures [sar9::ripple_shifts {254 255 256 257} {255 256 257 258}]
    list [dict get $figures max_code_shift_lsb] [dict get $figures mean_shift_lsb]
} -result {1 1.0}

test ripple-worst-either-order {the worst shift is found wherever it lies} -body {
    set first [sar9::ripple_shifts {254 255 256 257} {256 255 256 257}]
    set last [sar9::ripple_shifts {254 255 256 257} {254 255 256 255}]
    list [dict get $first max_code_shift_lsb] [dict get $last max_code_shift_lsb] \
         [dict get $first mean_shift_lsb] [dict get $last mean_shift_lsb]
} -result {2 2 0.5 0.5}

test ripple-lengths {runs of different length fail} -body {
    sar9::ripple_shifts {254 255} {254}
} -returnCodes error -match glob -result {clean and rippled runs differ*}

test successive-codes {four successive codes, and a converter that loses its LSB} -body {
    list [sar9::successive {254 255 256 257}] [sar9::successive {255 255 256 256}] \
         [sar9::successive {257 256 255 254}]
} -result {1 0 0}

# droop and power

test droop-either-sign {droop is the magnitude of the change of top_p - top_n} -body {
    set falling [dict create time {0 1e-4} top_p {0.0 0.0} top_n {1.150 1.145}]
    set rising [dict create time {0 1e-4} top_p {0.0 0.0} top_n {1.150 1.155}]
    list [near [sar9::droop $falling top_p top_n 0 1e-4] 5e-3 1e-12] \
         [near [sar9::droop $rising top_p top_n 0 1e-4] 5e-3 1e-12]
} -result {1 1}

test droop-window {droop is taken over the given window only} -body {
    set table [dict create time {0 1e-5 1e-4 2e-4} top_p {0.5 0.5 0.5 0.4} top_n {0.5 0.5 0.498 0.498}]
    near [sar9::droop $table top_p top_n 1e-5 1e-4] 2e-3 1e-12
} -result 1

test power-constant {1 uA from 1.8 V and 0.5 uA from 1.2 V give 2.4 uW} -body {
    set table [dict create time {0 1e-4 2e-4} vdd {1.8 1.8 1.8} idd {-1e-6 -1e-6 -1e-6} \
        vref {1.2 1.2 1.2} iref {-0.5e-6 -0.5e-6 -0.5e-6}]
    near [sar9::average_power $table {vdd idd vref iref} 0 2e-4] 2.4e-6 1e-15
} -result 1

test power-window {a pulse of charge is averaged over the window, not the run} -body {
    set table [dict create time {0 1e-6 1e-6 2e-6 2e-6 10e-6} v {1 1 1 1 1 1} \
        i {0 0 -1e-3 -1e-3 0 0}]
    near [sar9::average_power $table {v i} 0 10e-6] 1e-4 1e-12
} -result 1

test integral-cut-window {the window may cut a segment} -body {
    near [sar9::integral {0 1 2} {1 1 1} 0.25 1.75] 1.5 1e-12
} -result 1

test integral-ramp {a ramp integrates to its area} -body {
    near [sar9::integral {0 2} {0 2} 0 2] 2.0 1e-12
} -result 1

test power-empty-window {an empty window fails} -body {
    sar9::average_power [dict create time {0 1} v {1 1} i {0 0}] {v i} 1 1
} -returnCodes error -match glob -result {power window*}

# conversions

proc synthetic_run {codes inputs} {
    # one conversion every 100 us: sample high 0 to 10 us, done high 100 to 110 us
    set table [dict create time {} done {} sample {} vin_p {} vin_n {}]
    for {set bit 0} {$bit < 9} {incr bit} {
        dict set table dout$bit {}
    }
    set count [llength $codes]
    for {set step 0} {$step <= 100 * ($count + 1)} {incr step} {
        set time [expr {$step * 1e-6}]
        set phase [expr {$step % 100}]
        set index [expr {$step / 100}]
        set sample [expr {$phase < 10 ? 1.8 : 0.0}]
        set done [expr {$index >= 1 && $index <= $count && $phase < 10 ? 1.8 : 0.0}]
        set input [lindex $inputs [expr {min($index, $count - 1)}]]
        set code [expr {$index >= 1 ? [lindex $codes [expr {min($index, $count) - 1}]] : 0}]
        dict lappend table time $time
        dict lappend table done $done
        dict lappend table sample $sample
        dict lappend table vin_p [expr {0.6 + $input / 2.0}]
        dict lappend table vin_n [expr {0.6 - $input / 2.0}]
        for {set bit 0} {$bit < 9} {incr bit} {
            dict lappend table dout$bit [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
    }
    return $table
}

test conversions-pairing {each result is paired with the input it sampled} -body {
    set table [synthetic_run {30 481} {-1.0594 1.0594}]
    set result {}
    foreach conversion [sar9::conversions $table 1.8] {
        lappend result [dict get $conversion code] [format %.4f [dict get $conversion vdiff]]
    }
    set result
} -result {30 -1.0594 481 1.0594}

test conversions-partial {a done that never falls is not a result} -body {
    set table [synthetic_run {30 481} {-1.0594 1.0594}]
    set cut [expr {205}]
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 0 $cut]
    }
    llength [sar9::conversions $table 1.8]
} -result 1

# residue before the last decision

# Top plates for synthetic_run: top_n - top_p is each conversion's residue, of alternating sign,
# from 90 to 96 us into its period, and 0.1 V before and 0.2 V after.
proc with_top_plates {table residues} {
    dict set table top_p {}
    dict set table top_n {}
    foreach time [dict get $table time] {
        set step [expr {round($time * 1e6)}]
        set phase [expr {$step % 100}]
        set index [expr {$step / 100}]
        if {$index < [llength $residues] && $phase >= 90 && $phase <= 96} {
            set difference [expr {($index % 2 ? -1 : 1) * [lindex $residues $index]}]
        } elseif {$phase < 90} {
            set difference 0.1
        } else {
            set difference 0.2
        }
        dict lappend table top_p 0.002
        dict lappend table top_n [expr {0.002 + $difference}]
    }
    return $table
}

test residues-known {residues of both signs come back as magnitudes, in order} -body {
    set table [with_top_plates [synthetic_run {30 481 95} {-1.0594 1.0594 -0.75}] {1.5e-3 2.5e-3 0.5e-3}]
    set result {}
    foreach residue [sar9::last_residues $table [sar9::conversions $table 1.8] 1.8] {
        lappend result [format %.6f $residue]
    }
    set result
} -result {0.001500 0.002500 0.000500}

test differences-signed {differences keep their sign, in order} -body {
    set table [with_top_plates [synthetic_run {30 481 95} {-1.0594 1.0594 -0.75}] {1.5e-3 2.5e-3 0.5e-3}]
    set result {}
    foreach difference [sar9::last_differences $table [sar9::conversions $table 1.8] 1.8] {
        lappend result [format %.6f $difference]
    }
    set result
} -result {0.001500 -0.002500 0.000500}

test residues-missing-top {a table without the top plates fails} -body {
    set table [synthetic_run {30 481} {-1.0594 1.0594}]
    sar9::last_residues $table [sar9::conversions $table 1.8] 1.8
} -returnCodes error -match glob -result {no column top_p *}

test residues-no-next-sample {a conversion with no sample cycle after it fails} -body {
    set table [with_top_plates [synthetic_run {30 481} {-1.0594 1.0594}] {1.5e-3 1.5e-3}]
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 0 150]
    }
    sar9::last_residues $table [list [dict create sampled 109.5e-6]] 1.8
} -returnCodes error -match glob -result {no sample cycle follows*}

# wake after a pd pulse

# A run on a 0.5 us grid whose clock rises at 5 + 10m us. pd is high from rise to fall, and done
# rises for one cycle the given time after each listed edge m. Options change one thing.
proc wake_run {args} {
    set options [dict merge {rise 37.5 fall 72.5 done_edges {3 18 28} delay 1.0 end 300.0
        clock_stops {}} $args]
    set table [dict create time {} clk {} pd {} done {}]
    for {set step 0} {$step <= 2 * [dict get $options end]} {incr step} {
        set t [expr {$step / 2.0}]
        set clock [expr {fmod($t, 10.0) >= 5.0 ? 1.8 : 0.0}]
        if {[dict get $options clock_stops] ne "" && $t >= [dict get $options clock_stops]} {
            set clock 0.0
        }
        set pd 0.0
        foreach rise [dict get $options rise] fall [dict get $options fall] {
            if {$t >= $rise && ($fall eq "" || $t < $fall)} {
                set pd 1.8
            }
        }
        set done 0.0
        foreach edge [dict get $options done_edges] {
            set start [expr {5.0 + 10.0 * $edge + [dict get $options delay]}]
            if {$t >= $start && $t < $start + 10.0} {
                set done 1.8
            }
        }
        dict lappend table time [expr {$t * 1e-6}]
        dict lappend table clk $clock
        dict lappend table pd $pd
        dict lappend table done $done
    }
    return $table
}

test wake-eleven {done on the eleventh edge after the first edge after pd falls} -body {
    set wake [sar9::wake [wake_run] 1.8]
    list [dict get $wake cycles] [format %.2f [expr {[dict get $wake edge] * 1e6}]] \
        [format %.2f [expr {[dict get $wake done] * 1e6}]]
} -result {11 74.75 185.75}

test wake-twelve {done one edge later counts twelve} -body {
    dict get [sar9::wake [wake_run done_edges {3 19 29}] 1.8] cycles
} -result 12

test wake-mid-phase-falls {falls in the middle of either phase count from the same edge} -body {
    list [dict get [sar9::wake [wake_run fall 67.5] 1.8] cycles] \
        [dict get [sar9::wake [wake_run fall 72.5] 1.8] cycles]
} -result {11 11}

# clk, pd and done of a dc_codes run at tt, kept only on the rows around their edges
test wake-dc-codes-run {the bench's own pulse counts eleven cycles} -body {
    set wake [sar9::wake [sar9::read_table [file join $cases wake_dc_codes_tt.txt]] 1.8]
    list [dict get $wake cycles] [format %.2f [expr {[dict get $wake fall] * 1e6}]] \
        [format %.2f [expr {[dict get $wake edge] * 1e6}]] \
        [format %.2f [expr {[dict get $wake done] * 1e6}]]
} -result {11 72.55 75.05 185.05}

test wake-no-fall {pd that never falls fails} -body {
    sar9::wake [wake_run fall {}] 1.8
} -returnCodes error -result {pd never fell, so no wake was seen}

test wake-two-pulses {two falls of pd fail} -body {
    sar9::wake [wake_run rise {37.5 102.5} fall {72.5 112.5}] 1.8
} -returnCodes error -result {pd fell 2 times, expected once}

test wake-no-done {done that rises only before the fall fails} -body {
    sar9::wake [wake_run done_edges {3}] 1.8
} -returnCodes error -result {done never rose after pd fell}

test wake-done-off-edge {done that rises mid-phase fails} -body {
    sar9::wake [wake_run delay 4.0] 1.8
} -returnCodes error -match glob -result {done rose 4.000 us from the nearest rising edge of clk*}

test wake-fall-on-edge {pd that falls at a clock edge fails} -body {
    sar9::wake [wake_run fall 74.5] 1.8
} -returnCodes error -match glob -result {pd fell 0.* us from a rising edge of clk, too close*}

test wake-clock-stopped {a clock that stops before pd falls fails} -body {
    sar9::wake [wake_run clock_stops 70.0] 1.8
} -returnCodes error -result {clk rose fewer than twice after pd fell}

test wake-missing-pd {a table without pd fails} -body {
    sar9::wake [dict remove [wake_run] pd] 1.8
} -returnCodes error -match glob -result {no column pd *}

test smallest-orders {the smallest value wins in any order} -body {
    list [sar9::smallest {0.7 2.4 3.1}] [sar9::smallest {3.1 2.4 0.7}] [sar9::smallest {2.4 0.7 3.1}]
} -result {0.7 0.7 0.7}

test smallest-empty {no values fail} -body {
    sar9::smallest {}
} -returnCodes error -match glob -result {no values*}

cleanupTests
