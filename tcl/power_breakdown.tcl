# Types out the power breakdown bench and its netlist copies into build/breakdown

set root [file normalize [file join [file dirname [info script]] ..]]
set power_deck [file join $root benches power.sp]
set folder [file join $root build breakdown]
set rails {vdd vref}

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text "\n"] "\n"]
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Physical lines grouped into logical ones, each a continuation line joined to the line above
proc logical_lines {lines} {
    set result {}
    foreach line $lines {
        if {[string match "+*" $line] && [llength $result] > 0} {
            lset result end 0 "[lindex $result end 0] [string range $line 1 end]"
            lset result end 1 [concat [lindex $result end 1] [list $line]]
        } else {
            lappend result [list $line [list $line]]
        }
    }
    return $result
}

# Long lines wrapped as SPICE continuations
proc wrapped {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 96} {
            lappend lines $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return $lines
}

# An instance's nodes and cell, parameters left out
proc instance_parts {words} {
    set cell_index [expr {[llength $words] - 1}]
    while {$cell_index > 1 && [string first = [lindex $words $cell_index]] >= 0} {
        incr cell_index -1
    }
    return [list [lrange $words 1 [expr {$cell_index - 1}]] [lindex $words $cell_index] \
        [lrange $words [expr {$cell_index + 1}] end]]
}

# Upper levels named by the power deck's includes of spice/
set levels {}
foreach line [read_lines $power_deck] {
    if {[regexp {^\.include\s+\$ROOT/spice/(\S+)\.spice\s*$} $line -> name]} {
        lappend levels $name
    }
}
if {[llength $levels] == 0} {
    error "$power_deck includes no upper level from spice/"
}

# Subcircuits of the upper levels, with their instances
set subcircuits [dict create]
foreach level $levels {
    set current ""
    foreach logical [logical_lines [read_lines [file join $root spice $level.spice]]] {
        set words [regexp -all -inline {\S+} [string tolower [lindex $logical 0]]]
        if {[lindex $words 0] eq ".subckt"} {
            set current [lindex $words 1]
            dict set subcircuits $current {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match x* [lindex $words 0]]} {
            lassign [instance_parts $words] nodes cell
            dict lappend subcircuits $current [list [lindex $words 0] $nodes $cell]
        }
    }
}

# Copies of the upper levels
set sources {}
file mkdir $folder
foreach level $levels {
    set copy [list "* Typed out by tcl/power_breakdown.tcl from spice/$level.spice"]
    set current ""
    foreach logical [logical_lines [read_lines [file join $root spice $level.spice]]] {
        lassign $logical text physical
        set words [regexp -all -inline {\S+} [string tolower $text]]
        if {[lindex $words 0] eq ".subckt"} {
            set current [lindex $words 1]
        } elseif {[lindex $words 0] eq ".ends"} {
            set current ""
        }
        set instance [lindex $words 0]
        if {$current eq "" || ![string match x* $instance]} {
            lappend copy {*}$physical
            continue
        }
        lassign [instance_parts $words] nodes cell parameters
        set drawn {}
        if {![dict exists $subcircuits $cell]} {
            foreach rail $rails {
                if {$rail in $nodes} {
                    lappend drawn $rail
                }
            }
        }
        if {[llength $drawn] == 0} {
            lappend copy {*}$physical
            continue
        }
        foreach rail $drawn {
            set nodes [lmap node $nodes {
                expr {$node eq $rail ? "${rail}_$instance" : $node}
            }]
        }
        lappend copy {*}[wrapped [concat $instance $nodes $cell $parameters]]
        foreach rail $drawn {
            lappend copy "v_${rail}_$instance $rail ${rail}_$instance 0"
            lappend sources [list $current $instance $cell $rail "v_${rail}_$instance"]
        }
    }
    write_lines [file join $folder $level.spice] $copy
}

# Instance paths of each upper-level subcircuit, from the deck's own instances down
set paths [dict create]
set pending {}
foreach logical [logical_lines [read_lines $power_deck]] {
    set words [regexp -all -inline {\S+} [string tolower [lindex $logical 0]]]
    if {[string match x* [lindex $words 0]]} {
        set cell [lindex [instance_parts $words] 1]
        if {[dict exists $subcircuits $cell]} {
            lappend pending [list $cell [lindex $words 0]]
        }
    }
}
while {[llength $pending] > 0} {
    set pending [lassign $pending next]
    lassign $next cell path
    dict lappend paths $cell $path
    foreach instance [dict get $subcircuits $cell] {
        lassign $instance name nodes child
        if {[dict exists $subcircuits $child]} {
            lappend pending [list $child $path.$name]
        }
    }
}

# List of sources: vector, rail, parent subcircuit, instance path, cell
set list_lines {}
set vectors {}
foreach source $sources {
    lassign $source parent instance cell rail name
    if {![dict exists $paths $parent]} {
        continue
    }
    foreach path [dict get $paths $parent] {
        set vector "v.$path.$name#branch"
        lappend vectors $vector
        lappend list_lines "$vector $rail $parent $path.$instance $cell"
    }
}
if {[llength $vectors] == 0} {
    error "no leaf instance of the upper levels draws from [join $rails { or }]"
}
write_lines [file join $folder sources.txt] $list_lines

# The power deck on the copies, saving the sources and writing them beside its own table
set deck {}
set saved 0
set written 0
foreach line [read_lines $power_deck] {
    if {[regexp {^\.include\s+\$ROOT/spice/(\S+)\.spice\s*$} $line -> name]} {
        lappend deck ".include \$ROOT/build/breakdown/$name.spice"
        continue
    }
    if {[llength $deck] == 0} {
        lappend deck "* SAR9 power breakdown, typed out by tcl/power_breakdown.tcl from benches/power.sp"
        continue
    }
    if {[regexp {^tran\s} $line]} {
        lappend deck {*}[wrapped [concat save $vectors]]
        set saved 1
    }
    if {[regexp -nocase {^\.endc} $line]} {
        lappend deck {*}[wrapped [concat wrdata breakdown.txt vdd_source vref_source $vectors]]
        set written 1
    }
    lappend deck $line
}
if {!$saved || !$written} {
    error "$power_deck has no tran line or no .endc to place the saves of the sources around"
}
write_lines [file join $folder power_breakdown.sp] $deck
puts "[llength $vectors] sources on [llength $levels] upper levels in $folder"
