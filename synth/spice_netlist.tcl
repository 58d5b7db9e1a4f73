# Types the synthesised sequencer out as a SPICE subcircuit of kit cells in the kit's port order.
# Usage: tclsh synth/spice_netlist.tcl GATES.v KIT_CELLS.spice OUT.spice [ROUTED.spef]

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh spice_netlist.tcl GATES.v KIT_CELLS.spice OUT.spice \[ROUTED.spef\]"
    exit 2
}
lassign $argv verilog_file kit_file spice_file spef_file

set subckt_name sar_sequencer_gates
set subckt_ports {
    clk rst_n pd q8 q7 q6 q5 q4 q3 q2 q1 q0 sample conv
    st1 st2 st3 st4 st5 st6 st7 st8 st9 t1 t2 t3 t4 t5 t6 t7 t8
    dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done core_clk vdd vss
}
array set supply_net {VPWR vdd VPB vdd VGND vss VNB vss}

proc fail {message} {
    puts stderr "spice_netlist: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Verilog bit names such as q[3] or \st[1] become q3 and st1. Other escaped names, such as the
# placer's complete$_DFFE_PN0P_, have each odd character replaced, and two names that meet
# there stop the conversion.
set escaped_names [dict create]

proc spice_net {name} {
    global escaped_names
    set name [string trim $name]
    set escaped [expr {[string index $name 0] eq "\\"}]
    set name [string trim [string trimleft $name "\\"]]
    if {[regexp {^'|^[0-9]+'} $name]} {
        fail "constant $name reaches a cell pin, map it to a tie cell"
    }
    regsub -all {\[([0-9]+)\]} $name {\1} name
    if {$escaped && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        set plain [regsub -all {[^A-Za-z0-9_]} $name _]
        if {[dict exists $escaped_names $plain] && [dict get $escaped_names $plain] ne $name} {
            fail "nets $name and [dict get $escaped_names $plain] both become $plain"
        }
        dict set escaped_names $plain $name
        set name $plain
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail "net name $name has no SPICE form"
    }
    return $name
}

# Kit cell port order
set kit_ports [dict create]
set kit_text [string map [list "\n+" " "] [read_text $kit_file]]
foreach line [split $kit_text "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> cell pins]} {
        dict set kit_ports $cell [regexp -all -inline {\S+} $pins]
    }
}
if {[dict size $kit_ports] == 0} {
    fail "no subcircuits found in $kit_file"
}

# Module ports and cells
set verilog [read_text $verilog_file]
regsub -all {/\*.*?\*/} $verilog {} verilog
regsub -all {//[^\n]*} $verilog {} verilog

# An assign that names one net by a port's name, which the flow leaves where it removes a
# buffer, merges the two nets under the port's name. Any other assign stops the conversion.
set aliases [dict create]
foreach {statement left right} [regexp -all -inline \
        {\massign\s+(\\?[^\s=]+)\s*=\s*(\\?[^\s;]+)\s*;} $verilog] {
    dict set aliases [spice_net $right] [spice_net $left]
    set verilog [string map [list $statement ""] $verilog]
}
if {[regexp {\massign\M} $verilog]} {
    fail "the gate netlist has assign statements that are not plain aliases"
}

proc node {name} {
    global aliases
    set net [spice_net $name]
    if {[dict exists $aliases $net]} {
        return [dict get $aliases $net]
    }
    return $net
}

set module_nets [dict create]
foreach {-> direction range name} [regexp -all -inline \
        {\m(input|output)\s+(\[[0-9]+:[0-9]+\])?\s*([A-Za-z_][A-Za-z0-9_]*)\s*;} $verilog] {
    if {$range eq ""} {
        dict set module_nets $name $direction
    } else {
        regexp {\[([0-9]+):([0-9]+)\]} $range -> left right
        set step [expr {$left >= $right ? -1 : 1}]
        for {set i $left} {$i != $right + $step} {incr i $step} {
            dict set module_nets $name$i $direction
        }
    }
}
foreach port $subckt_ports {
    if {$port ni {vdd vss} && ![dict exists $module_nets $port]} {
        fail "port $port is missing from $verilog_file"
    }
}
dict for {net direction} $module_nets {
    if {$net ni $subckt_ports} {
        fail "module port $net has no place in $subckt_name"
    }
}

set instance_lines {}
set cell_nets [dict create]
set unconnected 0
set cell_count 0
foreach {-> cell instance body} [regexp -all -inline \
        {\m(sky130_fd_sc_hd__[A-Za-z0-9_]+)\s+(\\?\S+)\s*\(([^;]*)\);} $verilog] {
    if {![dict exists $kit_ports $cell]} {
        fail "cell $cell is not in $kit_file"
    }
    set connections [dict create]
    foreach {-> pin net} [regexp -all -inline {\.([A-Za-z0-9_]+)\s*\(([^()]*)\)} $body] {
        dict set connections $pin $net
    }
    set nodes {}
    foreach pin [dict get $kit_ports $cell] {
        if {[info exists supply_net($pin)]} {
            lappend nodes $supply_net($pin)
        } elseif {[dict exists $connections $pin] && [string trim [dict get $connections $pin]] ne ""} {
            set net [node [dict get $connections $pin]]
            lappend nodes $net
            dict set cell_nets $net 1
            dict unset connections $pin
        } elseif {$pin in {LO HI X Y Q Q_N GCLK COUT SUM}} {
            lappend nodes unconnected_[incr unconnected]
            dict unset connections $pin
        } else {
            fail "input $pin of $instance ($cell) is not connected"
        }
    }
    if {[dict size $connections] > 0} {
        fail "$instance ($cell) names pins the kit cell lacks: [dict keys $connections]"
    }
    lappend instance_lines "x[spice_net $instance] [join $nodes] $cell"
    incr cell_count
}
if {$cell_count == 0} {
    fail "no kit cells found in $verilog_file"
}

# Routed wire loads
# Each net's wire capacitance from the flow's extraction, its coupling included, goes to vss.
# The SPEF carries no pin capacitance, which the cells' own netlists hold.
set wire_lines {}
set wire_total 0.0
if {$spef_file ne ""} {
    set spef [read_text $spef_file]
    if {![regexp {\*C_UNIT\s+1\s+PF} $spef]} {
        fail "$spef_file does not give capacitance in pF"
    }
    if {![regexp {\*NAME_MAP\n(.*?)\n\*D_NET} $spef -> name_map]} {
        fail "$spef_file has no name map ahead of its nets"
    }
    set spef_names [dict create]
    foreach {-> index name} [regexp -all -inline -line {^\*([0-9]+)\s+(\S+)$} $name_map] {
        dict set spef_names $index [string map {\\ ""} $name]
    }
    foreach {-> index capacitance} [regexp -all -inline -line \
            {^\*D_NET\s+\*([0-9]+)\s+(\S+)$} $spef] {
        if {![dict exists $spef_names $index]} {
            fail "net *$index of $spef_file is not in its name map"
        }
        set name [dict get $spef_names $index]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $name]} {
            set name "\\$name"
        }
        set net [node $name]
        if {![dict exists $cell_nets $net]} {
            fail "$spef_file gives a wire load to $net, which no cell connects"
        }
        if {![string is double -strict $capacitance] || $capacitance < 0} {
            fail "net $net has the capacitance $capacitance in $spef_file"
        }
        lappend wire_lines [format "cw_%s %s vss %.4gf" $net $net [expr {$capacitance * 1e3}]]
        set wire_total [expr {$wire_total + $capacitance * 1e3}]
    }
    if {[llength $wire_lines] == 0} {
        fail "no nets found in $spef_file"
    }
}

# Subcircuit
set channel [open $spice_file w]
puts $channel "* SAR9 sequencer, $cell_count sky130_fd_sc_hd cells"
if {$spef_file ne ""} {
    puts $channel [format "* routed wire loads of %d nets, %.1f fF in all, typed out from %s" \
        [llength $wire_lines] $wire_total [file tail $spef_file]]
}
set header ".subckt $subckt_name"
foreach port $subckt_ports {
    if {[string length "$header $port"] > 100} {
        puts $channel $header
        set header "+"
    }
    append header " $port"
}
puts $channel $header
foreach line [lsort -dictionary $instance_lines] {
    puts $channel $line
}
foreach line [lsort -dictionary $wire_lines] {
    puts $channel $line
}
puts $channel ".ends $subckt_name"
close $channel
