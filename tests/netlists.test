# Tests of the sequencer's netlist typing and of the kit cell list
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set cases [file join $here cases]
source [file join $project tcl kit_cells.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Types the test gate netlist out with the given SPEF and returns the exit status and the output
proc type_out {spef} {
    global project cases
    set out [file join [temporaryDirectory] typed.spice]
    file delete $out
    set status [catch {exec tclsh [file join $project synth spice_netlist.tcl] \
        [file join $cases wire_gates.v] [file join $cases wire_cells.spice] $out $spef 2>@1} message]
    if {$status == 0} {
        set message [read_text $out]
    }
    file delete $out
    return [list $status $message]
}

# Routed wire loads

# A small SPEF in the flow's form, and variants that break one rule each
set spef {*SPEF "ieee 1481-1999"
*DESIGN "sar_sequencer"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 clk
*2 state\$_DFF_
*3 core_clk
*4 st[2]
*5 q[3]

*PORTS
clk I

*D_NET *1 0.0021
*CONN
*I *1:A I
*END

*D_NET *2 0.0005
*END

*D_NET *3 0.0125
*END

*D_NET *4 0.0033
*END
}
set wire_loads [makeFile $spef wire_loads.spef]
set broken [dict create \
    unconnected [makeFile [string map {"*5 q\[3\]\n" "*5 q\[3\]\n*6 pd\n" "*D_NET *4 0.0033" "*D_NET *6 0.0040"} $spef] wire_loads_unconnected.spef] \
    no-map [makeFile [regsub {\*NAME_MAP\n(\*\d+ [^\n]*\n)+} $spef {}] wire_loads_no_map.spef] \
    negative [makeFile [string map {"*D_NET *3 0.0125" "*D_NET *3 -0.0125"} $spef] wire_loads_negative.spef] \
    unit [makeFile [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF"} $spef] wire_loads_femtofarad.spef]]

test spef-known {each routed net gets its wire capacitance in fF, escaped names made plain} -body {
    lassign [type_out $wire_loads] status text
    list $status [regexp -all -inline -line {^cw_.*$} $text] \
        [regexp -inline -line {^\* routed.*$} $text]
} -result {0 {{cw_clk clk vss 2.1f} {cw_core_clk core_clk vss 12.5f} {cw_st2 st2 vss 3.3f} {cw_state__DFF_ state__DFF_ vss 0.5f}} {{* routed wire loads of 4 nets, 18.4 fF in all, typed out from wire_loads.spef}}}

test spef-none {without a SPEF no wire load is written} -body {
    global project cases
    set out [file join [temporaryDirectory] plain.spice]
    exec tclsh [file join $project synth spice_netlist.tcl] [file join $cases wire_gates.v] \
        [file join $cases wire_cells.spice] $out
    set text [read_text $out]
    file delete $out
    regexp -line {^cw_} $text
} -result 0

foreach {name message} {
    unconnected {gives a wire load to pd, which no cell connects}
    no-map {has no name map ahead of its nets}
    negative {net core_clk has the capacitance -0.0125}
    unit {does not give capacitance in pF}
} {
    test spef-$name "a SPEF that $message fails" -body {
        lassign [type_out [dict get $broken $name]] status text
        list $status [string match "*$message*" $text]
    } -result {1 1}
}

test spef-missing {a missing SPEF fails} -body {
    lassign [type_out [file join [temporaryDirectory] no_such.spef]] status text
    list $status [string match {*cannot read*} $text]
} -result {1 1}

# Kit cell list

set config [makeFile {
[[cell]]
name = "sky130_fd_sc_hd__buf_2"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
schematic = ""
parasitics = "rc"

[[cell]]
name = "sky130_fd_sc_hd__nor2_1"
parasitics = "c"
} kit.toml]
set first [makeFile "xa a vss vss vdd vdd b sky130_fd_sc_hd__buf_2\nxb b vss vss vdd vdd\n+ c sky130_fd_sc_hd__inv_1" first.spice]
set second [makeFile "* sky130_fd_sc_hd__dfrtp_1 named in a comment only\nxc c d vss vss vdd vdd e sky130_fd_sc_hd__nor2_1" second.spice]

test kit-extracted {only tables with the kit's layout and no schematic count} -body {
    kit_cells::extracted [read_text $config]
} -result sky130_fd_sc_hd__buf_2

test kit-missing {cells that no table extracts, in both orders of the netlists} -body {
    list [kit_cells::missing $config [list $first $second]] \
        [kit_cells::missing $config [list $second $first]]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1} {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__inv_1}}

test kit-complete {a list that extracts every cell leaves none missing} -body {
    kit_cells::missing $config [list [makeFile "xa a vss vss vdd vdd b sky130_fd_sc_hd__buf_2" third.spice]]
} -result {}

test kit-unnamed {a cell table without a name fails} -body {
    kit_cells::extracted "\[\[cell\]\]\nparasitics = \"c\"\n"
} -returnCodes error -result {a cell table has no name}

test kit-unreadable {a missing netlist fails} -body {
    kit_cells::missing $config [list [file join [temporaryDirectory] absent.spice]]
} -returnCodes error -match glob -result {cannot read *absent.spice}

cleanupTests
