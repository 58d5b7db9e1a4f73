# Tests of the power breakdown post on whole run folders
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. tcl breakdown_post.tcl]
source [file join $here tables.tcl]
source $post

set inputs {0.14296875 -1.05703125 0.75234375 -0.44765625 1.05703125}
set codes {286 30 416 160 481}
set pi 3.14159265358979

# The sources of the known run: 60 nA to the sequencer, a comparator drawing 40 nA on average
# in a sine of the 100 us conversion period, and 30 nA and 20 nA of reference to two
# muxes. The rails deliver 100 nA at 1.8 V and 50 nA at 1.2 V, which is 240 nW.
set known_sources {
    {v.xdut.v_vdd_xsequencer#branch vdd sar9 xdut.xsequencer sar_sequencer_gates 60e-9}
    {v.xdut.xcore.v_vdd_xcomparator#branch vdd sar9_core xdut.xcore.xcomparator comparator sine}
    {v.xdut.xcore.xswitches.v_vref_xmux_p1#branch vref sar_switches xdut.xcore.xswitches.xmux_p1 ssi_mux4 30e-9}
    {v.xdut.xcore.xswitches.v_vref_xmux_p2#branch vref sar_switches xdut.xcore.xswitches.xmux_p2 ssi_mux4 20e-9}
}

# A run folder and its list of sources. Each source is listed as given and drawn at its
# current times its scale, and the table leaves out the columns of dropped.
proc write_breakdown_run {name sources {scales {}} {dropped {}} {garbled_line -1}} {
    set folder [makeDirectory $name]
    write_power_run [file join $folder power.txt] $::codes $::inputs

    set list_lines {}
    set names {time vdd_source vref_source}
    foreach source $sources {
        lappend list_lines [join [lrange $source 0 4]]
        if {[lindex $source 0] ni $dropped} {
            lappend names [lindex $source 0]
        }
    }
    set list_path [file join $folder sources.txt]
    set channel [open $list_path w]
    puts $channel [join $list_lines "\n"]
    close $channel

    set rows {}
    for {set step 0} {$step <= 600} {incr step} {
        set time [expr {$step * 1e-6}]
        set row [list $time 1.8 1.2]
        foreach source $sources scale [lrange [concat $scales [lrepeat [llength $sources] 1]] \
            0 [expr {[llength $sources] - 1}]] {
            if {[lindex $source 0] in $dropped} {
                continue
            }
            set current [lindex $source 5]
            if {$current eq "sine"} {
                set current [expr {40e-9 * (1 + sin(2 * $::pi * $time / 100e-6))}]
            }
            lappend row [expr {$scale * $current}]
        }
        if {$step == $garbled_line} {
            lset row 1 1.8V
        }
        lappend rows $row
    }
    write_table [file join $folder breakdown.txt] $names $rows
    return [list $folder $list_path]
}

proc run_breakdown {folder list_path} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_VREF) 1.2
    set status 0
    if {[catch {exec [info nameofexecutable] $::post $list_path 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return missing
    }
    return $value
}

test breakdown-known {the parts and their groups add up to the rails' 240 nW} -body {
    lassign [run_breakdown {*}[write_breakdown_run known $known_sources]] status output
    list $status [figure $output total_nw] [figure $output sequencer_nw] \
        [figure $output comparator_nw] [figure $output reference_nw] [figure $output parts_nw] \
        [figure $output parts_off_total_pct]
} -result {0 240.00 108.00 72.00 60.00 240.00 0.00}

test breakdown-doubled {a part counted twice over fails} -body {
    lassign [run_breakdown {*}[write_breakdown_run doubled $known_sources {1 2}]] status output
    list $status [string match {*parts add up to 312.00 nW against 240.00 nW*} $output]
} -result {1 1}

test breakdown-swapped {a source turned round fails} -body {
    lassign [run_breakdown {*}[write_breakdown_run swapped $known_sources {1 1 -1}]] status output
    list $status [string match {*parts add up to 168.00 nW against 240.00 nW*} $output]
} -result {1 1}

test breakdown-small-gap {a part short by under 5 % of the total passes and is shown} -body {
    lassign [run_breakdown {*}[write_breakdown_run gap $known_sources {1 1 1 0.6}]] status output
    list $status [figure $output parts_nw] [figure $output parts_off_total_pct]
} -result {0 230.40 -4.00}

test breakdown-large-gap {a part short by over 5 % of the total fails} -body {
    lassign [run_breakdown {*}[write_breakdown_run large_gap $known_sources {1 1 0.5}]] status output
    list $status [string match {*parts add up to 222.00 nW*} $output]
} -result {1 1}

test breakdown-missing-column {a listed source absent from the table fails} -body {
    run_breakdown {*}[write_breakdown_run missing $known_sources {} \
        {v.xdut.xcore.v_vdd_xcomparator#branch}]
} -match glob -result {1 {*has no column v.xdut.xcore.v_vdd_xcomparator#branch*}}

test breakdown-garbled-table {a word among the numbers fails} -body {
    run_breakdown {*}[write_breakdown_run garbled $known_sources {} {} 250]
} -match glob -result {1 {*line 252: not a number*}}

test breakdown-no-table {a run without the breakdown table fails} -body {
    lassign [write_breakdown_run no_table $known_sources] folder list_path
    file delete [file join $folder breakdown.txt]
    run_breakdown $folder $list_path
} -match glob -result {1 {*no ngspice output at*breakdown.txt*}}

test breakdown-no-list {a missing list of sources fails} -body {
    lassign [write_breakdown_run no_list $known_sources] folder
    run_breakdown $folder [file join $folder none.txt]
} -match glob -result {1 {*no list of sources at*}}

test breakdown-garbled-list {a list line without its cell fails} -body {
    lassign [write_breakdown_run garbled_list $known_sources] folder list_path
    set channel [open $list_path a]
    puts $channel "v.xdut.v_vdd_xother#branch vdd sar9 xdut.xother"
    close $channel
    run_breakdown $folder $list_path
} -match glob -result {1 {*line 5: 4 fields, expected 5*}}

test breakdown-unknown-rail {a source on a rail of no known voltage fails} -body {
    set sources [lreplace $known_sources 0 0 \
        {v.xdut.v_vss_xsequencer#branch vss sar9 xdut.xsequencer sar_sequencer_gates 60e-9}]
    run_breakdown {*}[write_breakdown_run unknown_rail $sources]
} -match glob -result {1 {*unknown rail vss*}}

test breakdown-short-run {a table that ends inside the window fails} -body {
    set ::env(SIGNOFF_DIR) [makeDirectory short_run]
    breakdown::energies [file join $::env(SIGNOFF_DIR) .. known breakdown.txt] \
        {vdd_source v.xdut.v_vdd_xsequencer#branch} 100e-6 700e-6
} -returnCodes error -match glob -result {window * lies outside the run*}

test breakdown-groups {each cell falls in its plan group, and an unknown one in its own} -body {
    list [breakdown::group vdd sar_switches ssi] [breakdown::group vdd sar_register ssi] \
        [breakdown::group vdd sar9_core sky130_fd_sc_hd__buf_2] \
        [breakdown::group vref sar_switches ssi_mux4] \
        [breakdown::group vdd sar_switches kick_guard]
} -result {switch_control register kit_buffers reference kick_guard}

cleanupTests
