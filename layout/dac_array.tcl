# Common-centroid DAC unit array for dac_array, run by magic from the project root

set out_dir build/layout

# Grid
set pitch_x 4.5
set pitch_y 4.8
set active_columns 32
set active_rows 16
set columns [expr {$active_columns + 2}]
set rows [expr {$active_rows + 2}]

# Unit, relative to the lower-left corner of its 3 x 3 um capm
set cap_size 3.0
set plate {-0.14 -0.45 3.14 3.14}
set strip_x {0.195 0.805}
set top_contact {0.2 0.2 0.8 2.8}
set track_x0 1.1
set track_pitch 0.42
set track_width 0.28
set via2_y {-0.4 -0.12}

# Dummy units short their capm to the ring's m3 clear of the strips that cross the top row
set dummy_contact {1.6 0.2 2.8 2.8}
set dummy_m4 {1.595 -0.425 2.805 2.805}
set dummy_via3 {2.04 -0.42 2.36 -0.1}

# Buses
set bottom_bus_top -2.0
set bottom_bus_pitch 1.0
set bottom_bus_height 0.6
set bus_left -3.0
set top_bus_p {87.0 88.6}
set top_bus_n {90.2 91.8}
set via4_size 1.18

# Grounded m4 shield in each gap between a p and an n column, tied to the ring at both ends
set shield_x {3.45 4.05}
set shield_via {1.3 1.62}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A mirrored unit is flipped left to right about its capm's centre line
proc rect_at {layer x y r {mirrored 0}} {
    global cap_size
    lassign $r x1 y1 x2 y2
    if {$mirrored} {
        lassign [list [expr {$cap_size - $x2}] [expr {$cap_size - $x1}]] x1 x2
    }
    rect $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

proc track_left {x slot mirrored} {
    global track_x0 track_pitch track_width cap_size
    set offset [expr {$track_x0 + $slot * $track_pitch}]
    if {$mirrored} {
        set offset [expr {$cap_size - $offset - $track_width}]
    }
    return [expr {$x + $offset}]
}

proc port_label {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# 16 x 16 ordered-dither matrix
proc dither {i j} {
    set v 0
    foreach bit {3 2 1 0} {
        set a [expr {($i >> $bit) & 1}]
        set b [expr {($j >> $bit) & 1}]
        set v [expr {$v + ([lindex {0 2 3 1} [expr {2 * $a + $b}]] << (2 * (3 - $bit)))}]
    }
    return $v
}

# Group map, the same for both sides. The matrix sends a cell and its mirror through the
# centre to values that differ in bits 0, 2, 4 and 6, so groups cut on bits 7, 5, 3 and 1
# are point-symmetric. The 16 cells left over lie on one diagonal, and their pairs go to the
# small groups, nearest the centre first. Groups 8 and F share the pair nearest the centre.
set half [expr {$active_rows / 2}]
set leftover {}
for {set r 0} {$r < $active_rows} {incr r} {
    for {set c 0} {$c < $active_rows} {incr c} {
        set v [dither $r $c]
        if {!($v & 128)} {
            set group($r,$c) 1
        } elseif {!($v & 32)} {
            set group($r,$c) 2
        } elseif {!($v & 8)} {
            set group($r,$c) 3
        } elseif {!($v & 2)} {
            set group($r,$c) 4
        } elseif {$r < $half} {
            set d [expr {($r - 7.5) ** 2 + ($c - 7.5) ** 2}]
            lappend leftover [list $d $r $c]
        }
    }
}
set small_groups {F 7 6 6 5 5 5 5}
foreach cell [lsort -real -index 0 $leftover] name $small_groups {
    lassign $cell d r c
    set mr [expr {$active_rows - 1 - $r}]
    set mc [expr {$active_rows - 1 - $c}]
    if {$name eq "F"} {
        set group($r,$c) 8
        set group($mr,$mc) F
    } else {
        set group($r,$c) $name
        set group($mr,$mc) $name
    }
}

# Columns go p n n p, so that both sides keep the same centroid. Every odd column is
# mirrored, so that each top-plate strip faces a column of its own side and the p and n
# tracks face each other across a grounded shield. With strips facing the other side's
# plates and no shield, the extraction gave each group about 0.02 fF per unit to the
# other top plate, which shifts its differential weight.
proc column_of {pc} {
    set c [expr {$pc / 2}]
    set side [expr {($pc % 2) == ($c % 2) ? "P" : "N"}]
    return [list $side $c [expr {$pc % 2}]]
}

set bus_names {BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BPF BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BNF}

load dac_array -silent
snap internal

# Active units and their bottom-plate tracks. Each group of a column has its own m2 track
# under the part of the units away from the strip, so that no track lies under it. The
# kit keeps any other net's m3 1.2 um from a plate (capm.2b), so bottom plates leave on m2.
for {set pc 0} {$pc < $active_columns} {incr pc} {
    lassign [column_of $pc] side c mirrored
    set x [expr {($pc + 1) * $pitch_x}]
    set nets [list]
    for {set pr 0} {$pr < $active_rows} {incr pr} {
        lappend nets $group($pr,$c)
    }
    set slots [lsort -unique $nets]
    array unset top_via
    for {set pr 0} {$pr < $active_rows} {incr pr} {
        set y [expr {($pr + 1) * $pitch_y}]
        rect_at m3 $x $y $plate $mirrored
        rect_at mimcap $x $y [list 0 0 $cap_size $cap_size]
        rect_at mimcc $x $y $top_contact $mirrored
        set slot [lsearch $slots $group($pr,$c)]
        set tx [track_left $x $slot $mirrored]
        rect via2 $tx [expr {$y + [lindex $via2_y 0]}] [expr {$tx + $track_width}] [expr {$y + [lindex $via2_y 1]}]
        set top_via($slot) $y
    }
    foreach net $slots {
        set slot [lsearch $slots $net]
        set tx [track_left $x $slot $mirrored]
        set bus [lsearch $bus_names B$side$net]
        set bus_top [expr {$bottom_bus_top - $bus * $bottom_bus_pitch}]
        set bus_bottom [expr {$bus_top - $bottom_bus_height}]
        set via_y [expr {($bus_top + $bus_bottom) / 2.0}]
        rect m2 $tx [expr {$via_y - 0.19}] [expr {$tx + $track_width}] \
            [expr {$top_via($slot) + [lindex $via2_y 1] + 0.05}]
        rect via2 $tx [expr {$via_y - 0.14}] [expr {$tx + $track_width}] [expr {$via_y + 0.14}]
    }

    # Top-plate strip, from mid-gap under the first row to its bus
    set bus [expr {$side eq "P" ? $top_bus_p : $top_bus_n}]
    set bus_mid [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
    lassign $strip_x sx1 sx2
    if {$mirrored} {
        lassign [list [expr {$cap_size - $sx2}] [expr {$cap_size - $sx1}]] sx1 sx2
    }
    set sx1 [expr {$x + $sx1}]
    set sx2 [expr {$x + $sx2}]
    rect m4 $sx1 [expr {$pitch_y - ($pitch_y - $cap_size) / 2.0}] $sx2 $bus_mid
    set cx [expr {($sx1 + $sx2) / 2.0}]
    set h [expr {$via4_size / 2.0}]
    rect via4 [expr {$cx - $h}] [expr {$bus_mid - $h}] [expr {$cx + $h}] [expr {$bus_mid + $h}]
}

# Dummy ring on one m3 sheet, each unit's capm shorted to it. Dummies above and below a
# mirrored column are mirrored too, to keep their m4 clear of its strip.
for {set col 0} {$col < $columns} {incr col} {
    for {set row 0} {$row < $rows} {incr row} {
        if {$col > 0 && $col < $columns - 1 && $row > 0 && $row < $rows - 1} continue
        set x [expr {$col * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set mirrored [expr {$col > 0 && $col < $columns - 1 && $col % 2 == 0}]
        rect_at mimcap $x $y [list 0 0 $cap_size $cap_size]
        rect_at mimcc $x $y $dummy_contact $mirrored
        rect_at m4 $x $y $dummy_m4 $mirrored
        rect_at via3 $x $y $dummy_via3 $mirrored
    }
}
lassign $plate px1 py1 px2 py2
set ring_x1 $px1
set ring_x2 [expr {($columns - 1) * $pitch_x + $px2}]
set ring_y1 $py1
set ring_y2 [expr {($rows - 1) * $pitch_y + $py2}]
set last_x [expr {($columns - 1) * $pitch_x}]
set last_y [expr {($rows - 1) * $pitch_y}]
rect m3 $ring_x1 $ring_y1 $ring_x2 $py2
rect m3 $ring_x1 [expr {$last_y + $py1}] $ring_x2 $ring_y2
rect m3 $ring_x1 $ring_y1 $px2 $ring_y2
rect m3 [expr {$last_x + $px1}] $ring_y1 $ring_x2 $ring_y2

# Shields
lassign $shield_via via_y1 via_y2
for {set pc 0} {$pc < $active_columns - 1} {incr pc 2} {
    set x [expr {($pc + 1) * $pitch_x}]
    set sx1 [expr {$x + [lindex $shield_x 0]}]
    set sx2 [expr {$x + [lindex $shield_x 1]}]
    set vx [expr {($sx1 + $sx2) / 2.0}]
    rect m4 $sx1 [expr {$via_y1 - 0.1}] $sx2 [expr {$last_y + $via_y2 + 0.1}]
    foreach y [list 0 $last_y] {
        rect via3 [expr {$vx - 0.16}] [expr {$y + $via_y1}] [expr {$vx + 0.16}] [expr {$y + $via_y2}]
    }
}

# The ring needs no port: a substrate tap between the two lowest dummies of the left
# column ties it to the substrate, which the level above holds at vss.
set tx 0.6
set ty [expr {$pitch_y - 1.0}]
rect psd $tx $ty [expr {$tx + 0.6}] [expr {$ty + 0.6}]
rect psc [expr {$tx + 0.215}] [expr {$ty + 0.215}] [expr {$tx + 0.385}] [expr {$ty + 0.385}]
rect li $tx $ty [expr {$tx + 0.6}] [expr {$ty + 0.6}]
rect mcon [expr {$tx + 0.215}] [expr {$ty + 0.215}] [expr {$tx + 0.385}] [expr {$ty + 0.385}]
rect m1 $tx $ty [expr {$tx + 0.6}] [expr {$ty + 0.6}]
rect via1 [expr {$tx + 0.15}] [expr {$ty + 0.15}] [expr {$tx + 0.45}] [expr {$ty + 0.45}]
rect m2 $tx $ty [expr {$tx + 0.6}] [expr {$ty + 0.6}]
rect via2 [expr {$tx + 0.15}] [expr {$ty + 0.15}] [expr {$tx + 0.45}] [expr {$ty + 0.45}]

# Bottom-plate buses
set bus_right $ring_x2
foreach name $bus_names {
    set i [lsearch $bus_names $name]
    set top [expr {$bottom_bus_top - $i * $bottom_bus_pitch}]
    rect m3 $bus_left [expr {$top - $bottom_bus_height}] $bus_right $top
}

# Top-plate buses
set top_left 0
set top_right [expr {($columns - 1) * $pitch_x}]
rect m5 $top_left [lindex $top_bus_p 0] $top_right [lindex $top_bus_p 1]
rect m5 $top_left [lindex $top_bus_n 0] $top_right [lindex $top_bus_n 1]

# Ports in the schematic's order
set port_order {TOP_P BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BPF TOP_N BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BNF}
set index 1
foreach name $port_order {
    if {$name eq "TOP_P" || $name eq "TOP_N"} {
        set bus [expr {$name eq "TOP_P" ? $top_bus_p : $top_bus_n}]
        port_label $name $index m5 $top_left [lindex $bus 0] [expr {$top_left + 1.6}] [lindex $bus 1]
    } else {
        set i [lsearch $bus_names $name]
        set top [expr {$bottom_bus_top - $i * $bottom_bus_pitch}]
        port_label $name $index m3 $bus_left [expr {$top - $bottom_bus_height}] [expr {$bus_left + 1.0}] $top
    }
    incr index
}

# Written from inside the folder, so that the cell keeps its bare name
file mkdir $out_dir
cd $out_dir
save dac_array
gds write dac_array
quit -noprompt
