# Sampler: top-plate reset switches, strong reset and sample_d delay line, run by magic from the project root

set out_dir build/layout

# Rows and channels. NMOS sources and drains leave downwards to the lower channel, PMOS ones
# upwards to the upper channel, and every gate to the middle channel between the two rows.
# Nets cross between channels on metal 3.
set track_pitch 0.5
set track_height 0.32
set rail_height 0.48
set lower_tracks 2
set middle_tracks 4
set upper_tracks 2
set nmos_y [expr {$rail_height + 0.5 + $lower_tracks * $track_pitch}]
set middle_y [expr {$nmos_y + 4.0 + 0.8}]
set pmos_y [expr {$middle_y + $middle_tracks * $track_pitch + 0.7}]
set upper_y [expr {$pmos_y + 1.0 + 0.3}]
set vdd_y [expr {$upper_y + $upper_tracks * $track_pitch + 0.2}]

set channel_base(lower) [expr {$rail_height + 0.3}]
set channel_base(middle) $middle_y
set channel_base(upper) $upper_y

set feed_width 0.4
set feed_pitch 0.7
set gap 0.6

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A terminal is a metal 1 stub at x from y_from to its net's track in a channel
set terminals {}
proc terminal {net channel x y_from} {
    global terminals
    lappend terminals [list $net $channel $x $y_from]
}

# MOSFET with its diffusion from (x, y), nf vertical gates, and one gate contact on the bar that
# joins them. Column nets name each source or drain column from the left; VSS and VDD stubs run
# to the rails, an empty name leaves a column unrouted.
proc mos {kind x y w l columns gate} {
    global rail_height vdd_y
    set nf [expr {[llength $columns] - 1}]
    set sd 0.29
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set x2 [expr {$x + ($nf + 1) * $sd + $nf * $l}]
    set top [expr {$y + $w}]
    rect $diff $x $y $x2 $top

    # Source and drain columns
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + $j * ($sd + $l) + 0.06}]
        rect $contact $cx [expr {$y + 0.06}] [expr {$cx + 0.17}] [expr {$top - 0.06}]
        rect li $cx [expr {$y - 0.02}] [expr {$cx + 0.17}] [expr {$top + 0.02}]
        rect viali $cx [expr {$y + 0.06}] [expr {$cx + 0.17}] [expr {$top - 0.06}]
        rect m1 [expr {$cx - 0.03}] $y [expr {$cx + 0.2}] $top
        set net [lindex $columns $j]
        set mid [expr {$cx + 0.085}]
        if {$net eq "VSS"} {
            rect m1 [expr {$mid - 0.13}] 0 [expr {$mid + 0.13}] $y
        } elseif {$net eq "VDD"} {
            rect m1 [expr {$mid - 0.13}] $top [expr {$mid + 0.13}] [expr {$vdd_y + $rail_height}]
        } elseif {$net ne ""} {
            if {$kind eq "n"} {
                terminal $net lower $mid $y
            } else {
                terminal $net upper $mid $top
            }
        }
    }

    # Gates, joined by a bar above an NMOS or below a PMOS
    set g1 [expr {$x + $sd}]
    set g2 [expr {$x + $nf * $sd + $nf * $l}]
    set centre [expr {($g1 + $g2) / 2.0}]
    if {$kind eq "n"} {
        set edge $top
        set sign 1
    } else {
        set edge $y
        set sign -1
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + ($k + 1) * $sd + $k * $l}]
        set ends [lsort -real [list [expr {$edge + $sign * 0.3}] [expr {$edge - $sign * ($w + 0.13)}]]]
        rect poly $gx [lindex $ends 0] [expr {$gx + $l}] [lindex $ends 1]
        if {$kind eq "phvt"} {
            rect pmoshvt $gx $y [expr {$gx + $l}] $top
        }
    }
    set bar [lsort -real [list [expr {$edge + $sign * 0.16}] [expr {$edge + $sign * 0.49}]]]
    set bx1 [expr {min($g1, $centre - 0.17)}]
    set bx2 [expr {max($g2, $centre + 0.17)}]
    rect poly $bx1 [lindex $bar 0] $bx2 [lindex $bar 1]
    set cut [lsort -real [list [expr {$edge + $sign * 0.24}] [expr {$edge + $sign * 0.41}]]]
    lassign $cut cy1 cy2
    rect polycont [expr {$centre - 0.085}] $cy1 [expr {$centre + 0.085}] $cy2
    rect li [expr {$centre - 0.17}] $cy1 [expr {$centre + 0.17}] $cy2
    rect viali [expr {$centre - 0.085}] $cy1 [expr {$centre + 0.085}] $cy2
    set pad [lsort -real [list [expr {$edge + $sign * 0.18}] [expr {$edge + $sign * 0.47}]]]
    rect m1 [expr {$centre - 0.13}] [lindex $pad 0] [expr {$centre + 0.13}] [lindex $pad 1]
    terminal $gate middle $centre [expr {$edge + $sign * 0.18}]
    return $x2
}

# Feed-throughs on metal 3 join a net's tracks in every channel where it has terminals
set feeds {}
proc feed {net x} {
    global feeds
    lappend feeds [list $net $x]
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

load sampler -silent
snap internal

# Reset section, mirrored about x = 0: the strong device outside, the weak stack inside
set weak_w 0.42
set strong_w 4.0
set reset_l 0.5
set weak_width [expr {3 * 0.29 + 2 * $reset_l}]
set strong_width [expr {3 * 0.29 + 2 * $reset_l}]
set axis_gap 0.8
set weak_x [expr {-$axis_gap / 2.0 - $weak_width}]
set strong_x [expr {$weak_x - $gap - $strong_width}]
mos n $strong_x $nmos_y $strong_w $reset_l {VSS TOP_P VSS} enable
mos n $weak_x $nmos_y $weak_w $reset_l {TOP_P "" VSS} SAMPLE
mos n [expr {$axis_gap / 2.0}] $nmos_y $weak_w $reset_l {VSS "" TOP_N} SAMPLE
mos n [expr {$axis_gap / 2.0 + $weak_width + $gap}] $nmos_y $strong_w $reset_l {VSS TOP_N VSS} enable
set reset_left [expr {$strong_x - 0.4}]
set reset_right [expr {$axis_gap / 2.0 + $weak_width + $gap + $strong_width + 0.4}]

# Delay line and strong-reset logic, NMOS row and PMOS row. Each pair shares a column where it
# can, so that its output feed-through is short.
set x [expr {$reset_right + 2.0}]
set logic_left $x
proc pair {x nkind nw nl ncolumns ngate pkind pw pl pcolumns pgate} {
    global nmos_y pmos_y gap
    set n_end $x
    set p_end $x
    if {$nkind ne ""} {
        set n_end [mos $nkind $x $nmos_y $nw $nl $ncolumns $ngate]
    }
    if {$pkind ne ""} {
        set p_end [mos $pkind $x $pmos_y $pw $pl $pcolumns $pgate]
    }
    return [expr {max($n_end, $p_end) + $gap}]
}

# sample_d delay: two slow stages, then a restoring pair
set slow_1_x $x
set x [pair $x n 0.42 8 {VSS slow_1} SAMPLE p 0.42 4 {VDD slow_1} SAMPLE]
set slow_2_x $x
set x [pair $x n 0.42 8 {VSS slow_2} slow_1 p 0.42 4 {VDD slow_2} slow_1]
set sharp_x $x
set x [pair $x n 0.42 0.5 {VSS sharp} slow_2 p 0.42 0.5 {VDD sharp} slow_2]
set sample_d_x $x
set x [pair $x n 0.42 0.15 {VSS SAMPLE_D} sharp phvt 1 0.15 {VDD SAMPLE_D} sharp]

# disarmed = !(sharp | CLK & armed), armed = !disarmed
set disarmed_x $x
set x [pair $x n 0.42 0.15 {VSS disarmed} sharp phvt 0.42 0.15 {disarm_p disarmed} sharp]
set x [pair $x n 0.42 0.15 {disarm_n disarmed} CLK phvt 0.42 0.15 {VDD disarm_p} CLK]
set x [pair $x n 0.42 0.15 {VSS disarm_n} armed phvt 0.42 0.15 {VDD disarm_p} armed]
set armed_x $x
set x [pair $x n 0.42 0.15 {VSS armed} disarmed phvt 0.42 0.15 {VDD armed} disarmed]

# enable = SAMPLE & armed, driving both strong gates
set enable_b_x $x
set x [pair $x n 0.42 0.15 {enable_n enable_b} SAMPLE phvt 0.42 0.15 {VDD enable_b} SAMPLE]
set x [pair $x n 0.42 0.15 {VSS enable_n} armed phvt 0.42 0.15 {VDD enable_b} armed]
set enable_x $x
set x [pair $x n 0.42 0.15 {VSS enable} enable_b phvt 1 0.15 {VDD enable} enable_b]
set logic_right [expr {$x - $gap}]

# Feed-throughs, at the left edge of each output's pair
set f 0
foreach {net fx} [list slow_1 $slow_1_x slow_2 $slow_2_x sharp $sharp_x SAMPLE_D $sample_d_x \
        disarmed $disarmed_x armed $armed_x enable_b $enable_b_x enable $enable_x] {
    feed $net [expr {$fx + 0.6}]
}

# Tracks: each channel's nets take the lowest free track along their span
foreach channel {lower middle upper} {
    set spans [dict create]
    foreach t $terminals {
        lassign $t net ch tx
        if {$ch ne $channel} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $tx)}] [expr {max($b, $tx)}]]
        } else {
            dict set spans $net [list $tx $tx]
        }
    }
    foreach fd $feeds {
        lassign $fd net fx
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $fx)}] [expr {max($b, $fx)}]]
        }
    }
    set order [lsort -real -index 1 [lmap {net extent} $spans {list $net [lindex $extent 0]}]]
    set ends {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] a b
        set a [expr {$a - 0.2}]
        set b [expr {$b + 0.2}]
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $a - 0.3} {incr k}
        if {$k == [llength $ends]} {lappend ends $b} else {lset ends $k $b}
        set yc [expr {$channel_base($channel) + $k * $track_pitch + $track_height / 2.0}]
        set track($channel,$net) $yc
        rect m2 $a [expr {$yc - $track_height / 2.0}] $b [expr {$yc + $track_height / 2.0}]
        set span($channel,$net) [list $a $b]
    }
    set used($channel) [llength $ends]
}

# Stubs from terminals to their tracks
foreach t $terminals {
    lassign $t net channel tx ty
    set yc $track($channel,$net)
    set lo [expr {min($ty, $yc - 0.19)}]
    set hi [expr {max($ty, $yc + 0.19)}]
    rect m1 [expr {$tx - 0.13}] $lo [expr {$tx + 0.13}] $hi
    via1_at $tx $yc
}

# Feed-throughs on metal 3
foreach fd $feeds {
    lassign $fd net fx
    set ys {}
    foreach channel {lower middle upper} {
        if {[info exists track($channel,$net)]} {
            lappend ys $track($channel,$net)
            via2_at $fx $track($channel,$net)
        }
    }
    set ys [lsort -real $ys]
    set fy1 [expr {[lindex $ys 0] - 0.2}]
    set fy2 [expr {[lindex $ys end] + 0.2}]
    rect m3 [expr {$fx - $feed_width / 2.0}] $fy1 [expr {$fx + $feed_width / 2.0}] $fy2
    set feed_span($net) [list $fy1 $fy2]
}

# Rails with their taps: substrate under VSS along the whole cell, n-well tap under VDD
set cell_left [expr {$reset_left - 0.3}]
set cell_right [expr {$logic_right + 0.3}]
rect m1 $cell_left 0 $cell_right $rail_height
rect psd [expr {$cell_left + 0.1}] 0.04 [expr {$cell_right - 0.1}] [expr {$rail_height - 0.04}]
rect psc [expr {$cell_left + 0.3}] 0.155 [expr {$cell_right - 0.3}] 0.325
rect li [expr {$cell_left + 0.22}] 0.155 [expr {$cell_right - 0.22}] 0.325
rect viali [expr {$cell_left + 0.3}] 0.155 [expr {$cell_right - 0.3}] 0.325

set well_left [expr {$logic_left - 0.5}]
set well_right [expr {$logic_right + 0.5}]
rect nwell $well_left [expr {$pmos_y - 0.4}] $well_right [expr {$vdd_y + $rail_height + 0.3}]
rect m1 $well_left $vdd_y $well_right [expr {$vdd_y + $rail_height}]
rect nsd [expr {$well_left + 0.3}] [expr {$vdd_y + 0.04}] [expr {$well_right - 0.3}] [expr {$vdd_y + $rail_height - 0.04}]
rect nsc [expr {$well_left + 0.5}] [expr {$vdd_y + 0.155}] [expr {$well_right - 0.5}] [expr {$vdd_y + 0.325}]
rect li [expr {$well_left + 0.42}] [expr {$vdd_y + 0.155}] [expr {$well_right - 0.42}] [expr {$vdd_y + 0.325}]
rect viali [expr {$well_left + 0.5}] [expr {$vdd_y + 0.155}] [expr {$well_right - 0.5}] [expr {$vdd_y + 0.325}]

# MIM capacitors, 4 x 4 um, to the right of the logic and clear of its metal 3. Each top plate
# reaches its stage's feed-through on metal 4, and the shared bottom plate goes down to VSS.
set cap_x [expr {$logic_right + 2.5}]
set cap_size 4.0
set cap_y(slow_1) [expr {$nmos_y - 0.4}]
set cap_y(slow_2) [expr {$cap_y(slow_1) + $cap_size + 1.2}]
foreach net {slow_1 slow_2} {
    set cy $cap_y($net)
    rect m3 [expr {$cap_x - 0.2}] [expr {$cy - 0.2}] [expr {$cap_x + $cap_size + 0.2}] [expr {$cy + $cap_size + 0.2}]
    rect mimcap $cap_x $cy [expr {$cap_x + $cap_size}] [expr {$cy + $cap_size}]
    rect mimcc [expr {$cap_x + 0.2}] [expr {$cy + 0.2}] [expr {$cap_x + $cap_size - 0.2}] [expr {$cy + $cap_size - 0.2}]
    rect m4 [expr {$cap_x + 0.195}] [expr {$cy + 0.195}] [expr {$cap_x + $cap_size - 0.195}] [expr {$cy + $cap_size - 0.195}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

foreach net {slow_1 slow_2} {
    set fx [lindex [lsearch -inline -index 0 $feeds $net] 1]
    lassign $feed_span($net) fy1 fy2
    set lo [expr {max($fy1 + 0.3, $cap_y($net) + 0.5)}]
    set hi [expr {min($fy2 - 0.3, $cap_y($net) + $cap_size - 0.5)}]
    if {$lo > $hi} {
        error "$net: the feed-through does not reach its capacitor's height"
    }
    set yv [expr {($lo + $hi) / 2.0}]
    via3_at $fx $yv
    rect m4 [expr {$fx - 0.25}] [expr {$yv - 0.25}] [expr {$cap_x + 1.0}] [expr {$yv + 0.25}]
}

set plate_x1 [expr {$cap_x - 0.2}]
set plate_x2 [expr {$cap_x + $cap_size + 0.2}]
rect m3 $plate_x1 [expr {$cap_y(slow_1) + $cap_size}] $plate_x2 $cap_y(slow_2)
set strap_x [expr {$cap_x + $cap_size / 2.0}]
rect m3 [expr {$strap_x - 0.5}] 0 [expr {$strap_x + 0.5}] $cap_y(slow_1)
rect via2 [expr {$strap_x - 0.4}] 0.1 [expr {$strap_x + 0.4}] 0.38
rect m2 [expr {$strap_x - 0.5}] 0 [expr {$strap_x + 0.5}] $rail_height
rect via1 [expr {$strap_x - 0.4}] 0.11 [expr {$strap_x + 0.4}] 0.37
set cell_right [expr {$plate_x2 + 0.3}]
rect m1 $cell_left 0 $cell_right $rail_height
rect psd [expr {$cell_left + 0.1}] 0.04 [expr {$cell_right - 0.1}] [expr {$rail_height - 0.04}]
rect psc [expr {$cell_left + 0.3}] 0.155 [expr {$cell_right - 0.3}] 0.325
rect li [expr {$cell_left + 0.22}] 0.155 [expr {$cell_right - 0.22}] 0.325
rect viali [expr {$cell_left + 0.3}] 0.155 [expr {$cell_right - 0.3}] 0.325

# Ports in the schematic's order, each on its track or rail
proc port_label {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

set index 1
foreach {name channel} {SAMPLE middle CLK middle SAMPLE_D lower TOP_P lower TOP_N lower} {
    lassign $span($channel,$name) a b
    set yc $track($channel,$name)
    if {$name eq "TOP_N"} {
        set a [expr {$b - 0.5}]
    }
    port_label $name $index m2 $a [expr {$yc - $track_height / 2.0}] [expr {$a + 0.5}] [expr {$yc + $track_height / 2.0}]
    incr index
}
port_label VDD $index m1 $well_left $vdd_y [expr {$well_left + 1.0}] [expr {$vdd_y + $rail_height}]
incr index
port_label VSS $index m1 $cell_left 0 [expr {$cell_left + 1.0}] $rail_height

puts "tracks used: lower $used(lower) of $lower_tracks, middle $used(middle) of $middle_tracks, upper $used(upper) of $upper_tracks"

# Written from inside the folder, so that the cell keeps its bare name
file mkdir $out_dir
cd $out_dir
save sampler
gds write sampler
quit -noprompt
