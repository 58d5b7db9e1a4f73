# Fails unless every kit cell that the given netlists instantiate is simulated from its layout
# Usage: tclsh tcl/kit_cells.tcl KIT_CELLS.toml NETLIST...
package require Tcl 8.6

namespace eval kit_cells {}

proc kit_cells::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Cells of [[cell]] tables that take the kit's layout, extracted with capacitance
proc kit_cells::extracted {text} {
    set cells {}
    foreach table [lrange [split [regsub -all {\[\[cell\]\]} $text "\x00"] "\x00"] 1 end] {
        if {![regexp -line {^\s*name\s*=\s*"([^"]+)"\s*$} $table -> name]} {
            error "a cell table has no name"
        }
        if {[regexp -line {^\s*parasitics\s*=\s*"c"\s*$} $table]
                && [regexp -line {^\s*schematic\s*=\s*""\s*$} $table]} {
            lappend cells $name
        }
    }
    return $cells
}

# Kit cells that a SPICE netlist instantiates, in the order first met
proc kit_cells::used {text} {
    set cells {}
    set text [string map [list "\n+" " "] $text]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*x\S*\s.*?(sky130_fd_sc_hd__[a-z0-9_]+)\s*$} $line -> cell]} {
            continue
        }
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
    return $cells
}

# Kit cells of the netlists that no table extracts
proc kit_cells::missing {config netlists} {
    set extracted [extracted [read_text $config]]
    set missing {}
    foreach netlist $netlists {
        foreach cell [used [read_text $netlist]] {
            if {$cell ni $extracted && $cell ni $missing} {
                lappend missing $cell
            }
        }
    }
    return $missing
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh kit_cells.tcl KIT_CELLS.toml NETLIST..."
        exit 2
    }
    if {[catch {kit_cells::missing [lindex $argv 0] [lrange $argv 1 end]} missing]} {
        puts stderr "kit_cells: $missing"
        exit 1
    }
    if {[llength $missing] > 0} {
        puts stderr "kit_cells: [lindex $argv 0] does not extract [join $missing {, }]"
        exit 1
    }
}
