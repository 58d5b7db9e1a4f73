# Device area of each SAR9 core block and its estimated drawn area

package require Tcl 8.6

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_lef [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
set upper_levels {spice/sar_register.spice spice/sar_switches.spice spice/sar9_core.spice}
set drawn_cells {dac_array comparator sampler tswitch}

# A factor on W x L alone would not fit both minimum-size logic and the comparator's long
# input pair, so each transistor is given a footprint of (W + 0.4)(L + 0.6) um for its
# contacted diffusion and poly end caps. The kit's cells draw their own transistors in 0.7 to
# 1.4 times that footprint. The layout factor leaves room for wells, taps and wiring, and
# also spreads placed kit cells.
set layout_factor 2.0
set footprint_width 0.4
set footprint_length 0.6

proc read_text {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Netlist lines with continuations joined and comments dropped
proc spice_lines {path} {
    set lines {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Value of a SPICE number, with its scale suffix
proc spice_number {text} {
    set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+0-9.eE]+?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]
        || ![string is double -strict $mantissa]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $suffixes $suffix]}]
}

# Subcircuits of a file: name -> list of instances, each {cell params}
proc read_subcircuits {path definitions} {
    set current ""
    foreach line [spice_lines $path] {
        # quoted parameter expressions hold spaces and are never needed here
        regsub -all {'[^']*'} $line {expression} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set definitions $current {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set params {}
            set cell ""
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    set cell $word
                }
            }
            dict lappend definitions $current [list $cell $params]
        }
    }
    return $definitions
}

proc kit_cell_areas {path} {
    set areas {}
    set macro ""
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^MACRO\s+(\S+)} $line -> macro]} {
            continue
        }
        if {$macro ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> x y]} {
            dict set areas $macro [expr {$x * $y}]
            set macro ""
        }
    }
    return $areas
}

# Bounding box of a flat Magic layout in um^2
proc drawn_area {path} {
    set text [read_text $path]
    if {![regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> numerator denominator]} {
        error "$path: no magscale line"
    }
    set unit [expr {0.01 * $numerator / double($denominator)}]
    set layer ""
    set box {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {$layer in {checkpaint labels properties}} {
            continue
        }
        if {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            if {[llength $box] == 0} {
                set box [list $x1 $y1 $x2 $y2]
            } else {
                lassign $box left bottom right top
                set box [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] \
                    [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
            }
        }
    }
    if {[llength $box] == 0} {
        error "$path: no shapes"
    }
    lassign $box left bottom right top
    return [list [expr {($right - $left) * $unit}] [expr {($top - $bottom) * $unit}]]
}

proc zero_totals {} {
    return {transistors 0 kit_cells 0 gate 0.0 footprint 0.0 mim 0.0 kit_area 0.0}
}

proc add_totals {sum part {count 1}} {
    foreach key [dict keys $sum] {
        dict set sum $key [expr {[dict get $sum $key] + $count * [dict get $part $key]}]
    }
    return $sum
}

proc parameter {params key default} {
    if {[dict exists $params $key]} {
        return [spice_number [dict get $params $key]]
    }
    return $default
}

# Totals of one instance, through its subcircuit where it has one
proc instance_totals {cell params} {
    global definitions kit_areas footprint_width footprint_length
    set totals [zero_totals]
    set copies [expr {[parameter $params m 1] * [parameter $params mult 1]}]
    if {[regexp {^sky130_fd_pr__[np]fet} $cell]} {
        set width [parameter $params w ""]
        set length [parameter $params l ""]
        set fingers [parameter $params nf 1]
        dict set totals transistors $copies
        dict set totals gate [expr {$copies * $width * $length}]
        dict set totals footprint [expr {$copies * $fingers * ($width / $fingers + $footprint_width)
                                         * ($length + $footprint_length)}]
    } elseif {$cell eq "sky130_fd_pr__cap_mim_m3_1"} {
        set copies [expr {$copies * [parameter $params mf 1]}]
        dict set totals mim [expr {$copies * [parameter $params w ""] * [parameter $params l ""]}]
    } elseif {[string match sky130_fd_sc_hd__* $cell]} {
        if {![dict exists $kit_areas $cell]} {
            error "no LEF size for $cell"
        }
        dict set totals kit_cells $copies
        dict set totals kit_area [expr {$copies * [dict get $kit_areas $cell]}]
    } elseif {[dict exists $definitions $cell]} {
        foreach instance [dict get $definitions $cell] {
            set totals [add_totals $totals [instance_totals {*}$instance] $copies]
        }
    } else {
        error "unknown cell $cell"
    }
    return $totals
}

# Netlists
set leaves [lsort [glob -nocomplain build/cells/*.spice]]
if {[llength $leaves] == 0} {
    puts stderr "no leaf netlists in build/cells (run make netlists)"
    exit 1
}
set definitions {}
if {[catch {
    foreach path [concat $leaves $upper_levels] {
        set definitions [read_subcircuits $path $definitions]
    }
    set kit_areas [kit_cell_areas $kit_lef]
    set drawn_sizes {}
    foreach cell $drawn_cells {
        dict set drawn_sizes $cell [drawn_area build/layout/$cell.mag]
    }
} message]} {
    puts stderr $message
    exit 1
}
if {![dict exists $definitions sar9_core]} {
    puts stderr "sar9_core is not defined in [join $upper_levels {, }]"
    exit 1
}

# Blocks of the core
set block_names {
    dac_array "DAC array"
    comparator "Comparator"
    tswitch "T-switches"
    sampler "Sampler"
    sar_register "Bit register"
    sar_switches "Switch control and bottom-plate switches"
}
set blocks {}
set block_cells {}
if {[catch {
    foreach instance [dict get $definitions sar9_core] {
        lassign $instance cell params
        if {[string match sky130_fd_sc_hd__* $cell]} {
            set name "Sequencer line buffers"
        } elseif {[dict exists $block_names $cell]} {
            set name [dict get $block_names $cell]
            dict lappend block_cells $name $cell
        } else {
            error "no block for $cell in sar9_core"
        }
        if {![dict exists $blocks $name]} {
            dict set blocks $name [zero_totals]
        }
        dict set blocks $name [add_totals [dict get $blocks $name] [instance_totals $cell $params]]
    }
} message]} {
    puts stderr $message
    exit 1
}

# Table
set format "%-42s %11s %9s %10s %10s %10s %10s %10s  %s"
puts [format $format Block Transistors "Kit cells" "W x L" Footprint MIM "Cell area" Area ""]
puts [format $format "" "" "" um2 um2 um2 um2 um2 ""]
set total 0.0
dict for {name totals} $blocks {
    set cells [expr {[dict exists $block_cells $name] ? [dict get $block_cells $name] : {}}]
    set cell [lindex $cells 0]
    if {$cell in $drawn_cells} {
        lassign [dict get $drawn_sizes $cell] width height
        set copies [llength $cells]
        set area [expr {$copies * $width * $height}]
        set how [format "drawn, %.1f x %.1f um" $width $height]
        if {$copies > 1} {
            set how "$how, $copies of them"
        }
    } else {
        set area [expr {$layout_factor * ([dict get $totals footprint] + [dict get $totals mim]
                                          + [dict get $totals kit_area])}]
        set how "estimated"
    }
    set total [expr {$total + $area}]
    puts [format $format $name [dict get $totals transistors] [dict get $totals kit_cells] \
        [format %.1f [dict get $totals gate]] [format %.1f [dict get $totals footprint]] \
        [format %.1f [dict get $totals mim]] [format %.1f [dict get $totals kit_area]] \
        [format %.0f $area] $how]
}
puts [format $format "Core, sequencer not included" "" "" "" "" "" "" [format %.0f $total] ""]

puts ""
puts "Estimated area is $layout_factor times the transistor footprints, MIM plates and kit cell areas."
puts "A transistor's footprint is (W + $footprint_width um)(L + $footprint_length um) per finger."
puts "The sequencer's area comes from its place-and-route flow and is not estimated here."
