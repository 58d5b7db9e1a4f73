# Tests of the bench post scripts on whole run folders
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. tcl sar9_post.tcl]
set cases [file join $here cases]
source [file join $here tables.tcl]

proc run_post {folder bench} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_VREF) 1.2
    set status 0
    if {[catch {exec [info nameofexecutable] $::post $bench 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

set inputs {-1.05703125 -0.75234375 -0.44765625 -0.14296875 0.14296875 0.44765625 0.75234375 1.05703125}
set ideal {30 95 160 225 286 351 416 481}

test dc-codes-exact {codes equal to the ideal ones give zero error} -body {
    set folder [makeDirectory dc_exact]
    write_conversions [file join $folder dc_codes.txt] $ideal $inputs
    lassign [run_post $folder dc_codes] status output
    list $status [regexp -line {^max_error_lsb = 0$} $output]
} -result {0 1}

test dc-wake-exact {the wake conversion at its ideal code, done on the eleventh edge} -body {
    set folder [makeDirectory dc_wake_exact]
    write_conversions [file join $folder dc_codes.txt] $ideal $inputs
    lassign [run_post $folder dc_codes] status output
    list $status [regexp -line {^wake_error_lsb = 0$} $output] \
        [regexp -line {^wake_cycles = 11$} $output] \
        [regexp -line {^wake: pd fell at 23.50 us, first clock edge 28.50 us, conversion 1 done at 139.50 us, code 30$} $output]
} -result {0 1 1 1}

test dc-wake-first {the wake error is the first conversion's, not the largest} -body {
    set figures {}
    foreach codes [list [lreplace $ideal 0 0 29] [lreplace $ideal 7 7 484]] name {first last} {
        set folder [makeDirectory dc_wake_$name]
        write_conversions [file join $folder dc_codes.txt] $codes $inputs
        lassign [run_post $folder dc_codes] status output
        regexp -line {^wake_error_lsb = (\d+)$} $output -> wake
        regexp -line {^max_error_lsb = (\d+)$} $output -> largest
        lappend figures $status $wake $largest
    }
    set figures
} -result {0 1 1 0 0 3}

test dc-wake-no-pd {a table without pd fails} -body {
    set folder [makeDirectory dc_wake_no_pd]
    write_conversions [file join $folder dc_codes.txt] $ideal $inputs {} pd
    lassign [run_post $folder dc_codes] status output
    list $status [string match {*no column pd*} $output] [regexp -line {^wake_} $output]
} -result {1 1 0}

test dc-wake-no-clock {a table without the clock fails} -body {
    set folder [makeDirectory dc_wake_no_clock]
    write_conversions [file join $folder dc_codes.txt] $ideal $inputs {} clk
    run_post $folder dc_codes
} -match glob -result {1 {*no column clk*}}

test dc-codes-one-off {one code 2 LSB low is the largest error} -body {
    set folder [makeDirectory dc_low]
    write_conversions [file join $folder dc_codes.txt] [lreplace $ideal 6 6 414] $inputs
    lassign [run_post $folder dc_codes] status output
    list $status [regexp -line {^max_error_lsb = 2$} $output]
} -result {0 1}

test dc-codes-swapped {a swapped polarity errs by hundreds of LSB} -body {
    set folder [makeDirectory dc_swapped]
    set swapped {}
    foreach code $ideal {
        lappend swapped [expr {511 - $code}]
    }
    write_conversions [file join $folder dc_codes.txt] $swapped $inputs
    lassign [run_post $folder dc_codes] status output
    regexp -line {^max_error_lsb = (\d+)$} $output -> error
    expr {$status == 0 && $error > 400}
} -result 1

test dc-codes-short-run {a run with fewer than eight conversions fails} -body {
    set folder [makeDirectory dc_short]
    write_conversions [file join $folder dc_codes.txt] [lrange $ideal 0 5] [lrange $inputs 0 5]
    run_post $folder dc_codes
} -match glob -result {1 {*6 conversions completed, expected 8*}}

test dc-codes-missing {a missing ngspice output fails with its path} -body {
    run_post [makeDirectory dc_missing] dc_codes
} -match glob -result {1 {*no ngspice output at *dc_codes.txt*}}

test dc-codes-garbled {a garbled ngspice output fails} -body {
    set folder [makeDirectory dc_garbled]
    file copy -force [file join $::cases table_garbled.txt] [file join $folder dc_codes.txt]
    run_post $folder dc_codes
} -match glob -result {1 {*not a number*}}

test dc-residue-known {a 1.5 mV residue of either sign gives 1.5 mV} -body {
    set folder [makeDirectory dc_residue]
    write_conversions [file join $folder dc_codes.txt] $ideal $inputs [lrepeat 8 1.5e-3]
    lassign [run_post $folder dc_codes] status output
    list $status [regexp -line {^min_residue_mv = 1.5000$} $output] \
        [regexp -all -line {^conversion \d: residue 1.5000 mV before decision 9$} $output]
} -result {0 1 8}

test dc-residue-smallest {the smallest residue is found first or last} -body {
    set residues {0.7e-3 2.4e-3 3.1e-3 2.0e-3 2.9e-3 1.6e-3 3.3e-3 2.2e-3}
    set figures {}
    foreach order [list $residues [lreverse $residues]] name {first last} {
        set folder [makeDirectory dc_residue_$name]
        write_conversions [file join $folder dc_codes.txt] $ideal $inputs $order
        lassign [run_post $folder dc_codes] status output
        regexp -line {^min_residue_mv = (\S+)$} $output -> figure
        lappend figures $status $figure
    }
    set figures
} -result {0 0.7000 0 0.7000}

test dc-residue-missing {a table without the top plates fails} -body {
    set folder [makeDirectory dc_no_top]
    write_conversions [file join $folder dc_codes.txt] $ideal $inputs {} {top_p top_n}
    run_post $folder dc_codes
} -match glob -result {1 {*no column top_p*}}

test ripple-figures {clean and rippled codes give both figures} -body {
    set folder [makeDirectory ripple_known]
    set codes {254 255 256 257 253 255 255 256}
    set centres {-0.00703125 -0.00234375 0.00234375 0.00703125}
    write_conversions [file join $folder ripple.txt] $codes [concat $centres $centres]
    lassign [run_post $folder ripple] status output
    list $status [regexp -line {^max_code_shift_lsb = 1$} $output] \
        [regexp -line {^mean_shift_lsb = 0.75$} $output] \
        [regexp -line {^clean_codes_successive = 1$} $output]
} -result {0 1 1 1}

test ripple-lost-lsb {a converter whose LSB repeats the one before is caught} -body {
    set folder [makeDirectory ripple_lsb]
    set codes {255 255 256 256 255 255 256 256}
    set centres {-0.00703125 -0.00234375 0.00234375 0.00703125}
    write_conversions [file join $folder ripple.txt] $codes [concat $centres $centres]
    lassign [run_post $folder ripple] status output
    list $status [regexp -line {^clean_codes_successive = 0$} $output]
} -result {0 1}

test ripple-phases-worst-window {the worst window sets each figure, wherever it lies} -body {
    set folder [makeDirectory ripple_phases_known]
    set centres {-0.00703125 -0.00234375 0.00234375 0.00703125}
    set clean {254 255 256 257}
    set codes [concat $clean $clean {254 255 256 256} $clean {255 256 257 258}]
    write_conversions [file join $folder ripple_phases.txt] $codes \
        [concat $centres $centres $centres $centres $centres]
    lassign [run_post $folder ripple_phases] status output
    list $status [regexp -line {^max_code_shift_lsb = 1$} $output] \
        [regexp -line {^mean_shift_lsb = 1.0$} $output] \
        [regexp -line {^window 2: largest shift 1 LSB, mean shift 0.25 LSB$} $output]
} -result {0 1 1 1}

test droop-known {a 3 mV rise of top_n gives 3 mV of droop} -body {
    set folder [makeDirectory droop_known]
    write_table [file join $folder droop.txt] {time sample top_p top_n} {
        {0 1.8 0 0} {10e-6 1.8 0 0} {10.1e-6 0 0.02 1.15} {200e-6 0 0.02 1.153}}
    lassign [run_post $folder droop] status output
    regexp -line {^droop_mv = ([0-9.]+)$} $output -> droop
    list $status [expr {abs($droop - 90e-6 / 189.9e-6 * 3.0) < 1e-3}]
} -result {0 1}

# A static power run: the clock runs to its rising edge at 75 us, stays high to 175 us and then
# stays low to the end. The converter samples code 286 from 25 us and is in cycle 5 from 75 us.
# The rails draw 1 uA while the clock runs, then the given currents in each stopped state.
# Options change one thing: the supply current at the end of the high state, a bit level, or
# the end of the run.
proc write_static_run {path high low args} {
    set options [dict merge {high_end {} bit7 {} end 275 dropped {}} $args]
    set names {time clk vdd_source vsupply#branch vref_source vreference#branch vin_p vin_n
        sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9
        bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0}
    set code 286
    set rows {}
    for {set step 0} {$step <= 2 * [dict get $options end]} {incr step} {
        set t [expr {$step / 2.0}]
        set phase [expr {fmod($t, 10.0)}]
        if {$t < 75} {
            set clock [expr {$phase >= 5 ? 1.8 : 0.0}]
        } else {
            set clock [expr {$t < 175 ? 1.8 : 0.0}]
        }
        set cycle [expr {$t < 25 ? 0 : min(5, int(($t - 25) / 10))}]
        if {$t < 75} {
            lassign {1e-6 1e-6} supply reference
        } elseif {$t < 175} {
            lassign $high supply reference
            if {[dict get $options high_end] ne "" && $t >= 150} {
                set supply [dict get $options high_end]
            }
        } else {
            lassign $low supply reference
        }
        set row [list [expr {$t * 1e-6}] $clock 1.8 [expr {-$supply}] 1.2 [expr {-$reference}] \
            0.671484375 0.528515625 [expr {$cycle == 0 ? 1.8 : 0.0}] [expr {$cycle > 0 ? 1.8 : 0.0}]]
        foreach k {1 2 3 4 5 6 7 8 9} {
            lappend row [expr {$cycle == $k ? 1.8 : 0.0}]
        }
        for {set bit 8} {$bit >= 0} {incr bit -1} {
            set decision [expr {9 - $bit}]
            set taken [expr {$t >= 30 + 10 * $decision}]
            if {$decision == 5} {
                set taken [expr {$t >= 175.5}]
            }
            set level [expr {$taken && (($code >> $bit) & 1) ? 1.8 : 0.0}]
            if {$bit == 7 && [dict get $options bit7] ne ""} {
                set level [dict get $options bit7]
            }
            lappend row $level
        }
        lappend rows $row
    }
    write_table $path {*}[drop_columns [list $names $rows] [dict get $options dropped]]
}

test static-known {100 nA and 10 nA held high, 50 nA and 20 nA held low} -body {
    set folder [makeDirectory static_known]
    write_static_run [file join $folder static_power.txt] {100e-9 10e-9} {50e-9 20e-9}
    lassign [run_post $folder static_power] status output
    list $status [regexp -line {^static_high_nw = 192.0000$} $output] \
        [regexp -line {^static_low_nw = 114.0000$} $output] \
        [regexp -line {^supply_high_na = 100.0000$} $output] \
        [regexp -line {^reference_low_na = 20.0000$} $output] \
        [regexp -line {^static_nw = 192.0000$} $output]
} -result {0 1 1 1 1 1}

test static-low-worse {the low state sets static_nw when it draws more} -body {
    set folder [makeDirectory static_low_worse]
    write_static_run [file join $folder static_power.txt] {50e-9 20e-9} {100e-9 10e-9}
    lassign [run_post $folder static_power] status output
    list $status [regexp -line {^static_nw = 192.0000$} $output] \
        [regexp -line {^static_high_nw = 114.0000$} $output]
} -result {0 1 1}

test static-not-settled {a supply current that moves by a tenth within the window fails} -body {
    set folder [makeDirectory static_not_settled]
    write_static_run [file join $folder static_power.txt] {100e-9 10e-9} {50e-9 20e-9} \
        high_end 110e-9
    run_post $folder static_power
} -match glob -result {1 {*clock stopped high*not settled*}}

test static-wrong-decision {a decision off the input's code fails} -body {
    set folder [makeDirectory static_wrong_decision]
    write_static_run [file join $folder static_power.txt] {100e-9 10e-9} {50e-9 20e-9} bit7 1.8
    run_post $folder static_power
} -match glob -result {1 {*decision 2 reads 1*code 286 needs 0*}}

test static-mid-rail {a bit between the rails fails} -body {
    set folder [makeDirectory static_mid_rail]
    write_static_run [file join $folder static_power.txt] {100e-9 10e-9} {50e-9 20e-9} bit7 0.9
    run_post $folder static_power
} -match glob -result {1 {*bit7 is at 0.900 V*between the rails*}}

test static-short-run {a run that ends 20 us after the clock stops low fails} -body {
    set folder [makeDirectory static_short]
    write_static_run [file join $folder static_power.txt] {100e-9 10e-9} {50e-9 20e-9} end 195
    run_post $folder static_power
} -match glob -result {1 {*run ended 20.* us after the clock stopped low*}}

test static-missing-reference {a table without the reference current fails} -body {
    set folder [makeDirectory static_missing_reference]
    write_static_run [file join $folder static_power.txt] {100e-9 10e-9} {50e-9 20e-9} \
        dropped vreference#branch
    run_post $folder static_power
} -match glob -result {1 {*no column vreference#branch*}}

test static-missing {a missing ngspice output fails} -body {
    run_post [makeDirectory static_missing] static_power
} -match glob -result {1 {*no ngspice output at *static_power.txt*}}

test unknown-bench {an unknown bench name fails} -body {
    run_post [makeDirectory unknown] noise
} -match glob -result {2 *usage*}

cleanupTests
