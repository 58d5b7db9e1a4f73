# Tests of the power-down figures and of the power, sleep and duty-power posts
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. tcl sar9_post.tcl]
set cases [file join $here cases]
source [file join $here .. tcl power_down.tcl]
source [file join $here power_tables.tcl]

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

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return missing
}

# Duty-cycled power

test duty-known {29.5 pJ, 3 pJ and 17 nW over 870 us of sleep give 47.29 nW} -body {
    format %.2f [expr {[power_down::duty_power 29.5e-12 3e-12 17e-9 1e-3 10e-6] * 1e9}]
} -result 47.29

test duty-no-sleep {a period of exactly 13 cycles is the running energy alone} -body {
    format %.3f [expr {[power_down::duty_power 30e-12 6e-12 1e-6 130e-6 10e-6] * 1e9}]
} -result 276.923

test duty-other-count {the running cycles can be given} -body {
    format %.3f [expr {[power_down::duty_power 10e-12 0 10e-9 1e-3 10e-6 100] * 1e9}]
} -result 10.000

test duty-short-period {a period shorter than the running cycles fails} -body {
    power_down::duty_power 29.5e-12 3e-12 17e-9 100e-6 10e-6
} -returnCodes error -match glob -result {*shorter than 13 running cycles*}

test duty-not-number {a figure that is not a number fails} -body {
    power_down::duty_power 29.5e-12 nan 17e-9 1e-3 10e-6
} -returnCodes error -match glob -result {wind-down energy is not a number*}

test duty-negative {a negative sleep power fails} -body {
    power_down::duty_power 29.5e-12 3e-12 -1e-9 1e-3 10e-6
} -returnCodes error -match glob -result {sleep power is negative*}

# Power bench
# The run before the power window samples during reset, then four conversions fall in it.
set power_inputs {0.14296875 -1.05703125 0.75234375 -0.44765625 1.05703125}
set power_ideal {286 30 416 160 481}

# 240 nW over 400 us of four conversions and over the three cycles of the wind-down, then
# 5 nA from 1.8 V and 1 nA from 1.2 V in sleep
test power-known {the window, the wind-down, sleep and the duty figure} -body {
    set folder [makeDirectory power_known]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs
    lassign [run_post $folder power] status output
    list $status [figure $output total_nw] [figure $output conversion_pj] \
        [figure $output wind_down_pj] [figure $output sleep_nw] [figure $output duty_nw] \
        [regexp -all -line {^conversion \d: input .*, code +(\d+), ideal +\1$} $output]
} -result {0 240.00 24.000 7.200 10.200 40.074 4}

test power-code-off {a code 2 LSB from its ideal code fails} -body {
    set folder [makeDirectory power_code_off]
    write_power_sleep_run [file join $folder power.txt] [lreplace $power_ideal 2 2 418] $power_inputs
    lassign [run_post $folder power] status output
    list $status [string match {*conversion 2 gave 418 for 416*} $output] \
        [regexp -line {^total_nw} $output]
} -result {1 1 0}

test power-one-lsb {codes 1 LSB off pass, and the run before the window is not judged} -body {
    set folder [makeDirectory power_one_lsb]
    write_power_sleep_run [file join $folder power.txt] {200 31 415 161 480} $power_inputs
    lassign [run_post $folder power] status output
    list $status [figure $output total_nw] [figure $output duty_nw]
} -result {0 240.00 40.074}

test power-missing-code {a table without a code column fails} -body {
    set folder [makeDirectory power_missing_code]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs {5e-9 1e-9} 600 \
        {} dout3
    run_post $folder power
} -match glob -result {1 {*no column dout3*}}

test power-last-unread {a run that ends before the last code is read fails} -body {
    set folder [makeDirectory power_last_unread]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs {5e-9 1e-9} 505
    run_post $folder power
} -match glob -result {1 {*3 conversions sampled in the power window were read, expected 4*}}

test power-short-sleep {a run that ends before four cycles of sleep fails} -body {
    set folder [makeDirectory power_short_sleep]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs {5e-9 1e-9} 585
    lassign [run_post $folder power] status output
    list $status [string match {*clock edges after pd rose, 9 are needed*} $output] \
        [regexp -line {^sleep_nw} $output]
} -result {1 1 0}

test power-never-parked {a core clock that runs on in sleep fails} -body {
    set folder [makeDirectory power_never_parked]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs {5e-9 1e-9} 600 \
        {core_clk {570 1.8}}
    run_post $folder power
} -match glob -result {1 {*core_clk rose at 569.500 us, after the ring should have parked at 529.500 us*}}

test power-sample-falls {a sample line that falls in sleep fails} -body {
    set folder [makeDirectory power_sample_falls]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs {5e-9 1e-9} 600 \
        {sample {580 0.0}}
    run_post $folder power
} -match glob -result {1 {*sample is low at 580.000 us in sleep*}}

test power-done-rises {done high in sleep fails} -body {
    set folder [makeDirectory power_done_rises]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs {5e-9 1e-9} 600 \
        {done {570 1.8}}
    run_post $folder power
} -match glob -result {1 {*done is high at 570.000 us in sleep*}}

test power-dout-lost {a dout bit that flips in sleep fails} -body {
    set folder [makeDirectory power_dout_lost]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs {5e-9 1e-9} 600 \
        {dout1 {560 1.8}}
    run_post $folder power
} -match glob -result {1 {*dout reads 483 at 560.000 us in sleep, not 481*}}

test power-top-plate-floats {a top plate off ground in sleep fails} -body {
    set folder [makeDirectory power_top_plate]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs {5e-9 1e-9} 600 \
        {top_n {550 0.6}}
    run_post $folder power
} -match glob -result {1 {*top_n is at 600.0 mV at 550.000 us in sleep, off ground*}}

test power-no-pd {a run without pd fails} -body {
    set folder [makeDirectory power_no_pd]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs {5e-9 1e-9} 600 \
        {pd {0 0.0}}
    run_post $folder power
} -match glob -result {1 {*pd rose 0 times, expected once*}}

test power-late-park {a ring that parks a cycle after the count fails} -body {
    set folder [makeDirectory power_late_done]
    write_power_sleep_run [file join $folder power.txt] $power_ideal $power_inputs {5e-9 1e-9} 600 \
        {pd {493 1.8}}
    run_post $folder power
} -match glob -result {1 {*core_clk rose at 529.500 us, after the ring should have parked at 519.500 us*}}

# Sleep bench

test sleep-known {5 nA from 1.8 V and 1 nA from 1.2 V give 10.2 nW} -body {
    set folder [makeDirectory sleep_known]
    write_sleep_run [file join $folder sleep_power.txt]
    lassign [run_post $folder sleep_power] status output
    list $status [figure $output sleep_nw] [figure $output supply_na] [figure $output reference_na] \
        [string match {*sleep from 90 to 130 us*} $output]
} -result {0 10.2000 5.0000 1.0000 1}

test sleep-case {the known-answer case gives 4.5 nW} -body {
    set folder [makeDirectory sleep_case]
    file copy [file join $cases sleep_power_known.txt] [file join $folder sleep_power.txt]
    lassign [run_post $folder sleep_power] status output
    list $status [figure $output sleep_nw]
} -result {0 4.5000}

test sleep-unsettled {a supply current that moves by a tenth within the window fails} -body {
    set folder [makeDirectory sleep_unsettled]
    write_sleep_run [file join $folder sleep_power.txt] {5e-9 1e-9} 130 {vsupply#branch {110 -6e-9}}
    lassign [run_post $folder sleep_power] status output
    list $status [string match {*in the two halves, not settled*} $output] \
        [regexp -line {^sleep_nw} $output]
} -result {1 1 0}

test sleep-done-rose {a done for the abandoned conversion fails} -body {
    set folder [makeDirectory sleep_done_rose]
    write_sleep_run [file join $folder sleep_power.txt] {5e-9 1e-9} 130 {done {60 1.8}}
    run_post $folder sleep_power
} -match glob -result {1 {*done rose at 59.500 us for an abandoned conversion*}}

test sleep-no-conversion {a run in which no conversion began before pd fails} -body {
    set folder [makeDirectory sleep_no_conversion]
    write_sleep_run [file join $folder sleep_power.txt] {5e-9 1e-9} 130 {sample {0 1.8}}
    run_post $folder sleep_power
} -match glob -result {1 {*no conversion began before pd rose*}}

test sleep-gate-open {a core clock that keeps running fails} -body {
    set folder [makeDirectory sleep_gate_open]
    write_sleep_run [file join $folder sleep_power.txt] {5e-9 1e-9} 130 {core_clk {100 1.8}}
    run_post $folder sleep_power
} -match glob -result {1 {*core_clk rose at 99.500 us, after the ring should have parked at 59.500 us*}}

test sleep-missing-pd {a table without pd fails} -body {
    set folder [makeDirectory sleep_missing_pd]
    write_sleep_run [file join $folder sleep_power.txt] {5e-9 1e-9} 130 {} pd
    run_post $folder sleep_power
} -match glob -result {1 {*no column pd*}}

test duty-inf {an infinite energy fails} -body {
    power_down::duty_power Inf 3e-12 17e-9 1e-3 10e-6
} -returnCodes error -match glob -result {conversion energy is not a number*}

test sleep-missing {a missing ngspice output fails} -body {
    run_post [makeDirectory sleep_missing] sleep_power
} -match glob -result {1 {*no ngspice output at *sleep_power.txt*}}

cleanupTests
