# StrongARM comparator with its clock buffer and NOR output latch, run by magic from the project root

set out_dir build/layout

# Input pair: each device in two halves, in two rows of dummy, half, half, dummy
set pair_w 7.5
set pair_l 2.0
set pair_sd 0.29

# Other devices
set sd 0.34
set tail_w 0.42
set tail_l 4.0
set latch_p_w 2.0
set latch_n_w 1.0
set latch_l 0.5
set switch_w 0.42
set switch_l 0.15
set int_reset_w 0.42
set int_reset_l 0.15

# Rows and channels, in um
set row2_bottom 0.0
set row_p_bottom -5.6
set row_n_top -10.2
set logic_p_bottom -3.0
set logic_n_top -10.2
set logic_x0 12.6
set logic_pitch 1.6

# Gate channel between the pair rows, and row 1 above it
set channel [expr {$row2_bottom + $pair_w}]
set shield_low [expr {$channel + 0.95}]
set inn_y [expr {$channel + 1.6}]
set inp_y [expr {$channel + 2.25}]
set shield_high [expr {$channel + 2.9}]
set drain_drop_y [expr {$channel + 3.4}]
set drain_drop_x 2.9
set row1_bottom [expr {$channel + 3.7}]
set pair_top_vdd [expr {$row1_bottom + $pair_w + 0.9}]
set input_top [expr {$pair_top_vdd + 1.4}]

# m2 tracks, one net each, by channel. The latch and integration nodes run in mirrored
# pairs between shields, and no clock track lies beside them. Below the latch NMOS each
# latch track has a shield on both sides: with the two tracks side by side there, the lower
# one read 0.1 fF more to vss than the upper.
set tracks {
    pair_shield {VDD -0.6}
    below_pair {int_p -1.2 int_n -1.8 VDD -2.4 latch_p -3.0 latch_n -3.0}
    latch {clk_b -6.6 latch_n -7.8 latch_p -8.4 VSS -9.0 int_p -9.6 int_n -9.6}
    latch_shield {VSS -7.2}
    reset {clk_b -12.2 latch_n -13.4 latch_p -14.6 CLK -15.8 clk_1 -16.4 clk_2 -17.0 q -17.6 qb -18.2}
    reset_shield_high {VSS -12.8}
    reset_shield_middle {VSS -14.0}
    reset_shield_low {VSS -15.2}
    logic_gate_p {CLK -0.8 clk_1 -0.2 clk_2 0.4 q 1.0 qb 1.6 latch_n 2.8 latch_p 3.4}
    logic_shield_low {VDD 2.2}
    logic_shield_high {VDD 4.0}
    logic {VDD -3.6 q_mid -4.2 qb_mid -4.8 clk_1 -5.4 clk_2 -6.0 clk_b -6.6 q -7.2 qb -7.8
           OUTP -8.4 OUTN -9.0 VSS -9.6}
}

# Spans set here, so that paired tracks match in length and shields cover them
set logic_latch_end 16.8
set spans [list \
    pair_shield VDD {-6.9 6.9} \
    latch clk_b {-6.9 12.1} latch latch_n {-5.49 5.49} latch latch_p {-5.49 5.49} \
    latch_shield VSS {-6.9 8.5} latch VSS {-6.9 8.5} \
    reset clk_b {-6.9 12.1} reset latch_n [list -5.49 $logic_latch_end] reset latch_p [list -5.49 $logic_latch_end] \
    reset_shield_high VSS [list -6.9 $logic_latch_end] reset_shield_middle VSS [list -6.9 $logic_latch_end] \
    reset_shield_low VSS [list -6.9 $logic_latch_end] \
    logic_gate_p latch_n [list 9.4 $logic_latch_end] logic_gate_p latch_p [list 9.4 $logic_latch_end] \
    logic_shield_low VDD [list 6.9 $logic_latch_end] logic_shield_high VDD [list 6.9 $logic_latch_end]]

# Vertical m3 lines: net, x, the channels that each one joins, and how far it runs beyond
# them, to match its mirrored twin or to cover the shields beside it
set latch_x 5.07
set risers {
    {int_p -2.9 {below_pair} {-1.8}}
    {int_n 2.9 {below_pair} {-1.8}}
    {int_p -6.0 {below_pair latch} {-1.2}}
    {int_n 6.0 {below_pair latch} {-1.2}}
    {latch_p -5.07 {below_pair latch reset} {-14.6 -3.0}}
    {latch_n 5.07 {below_pair latch reset} {-14.6 -3.0}}
    {VDD -6.9 {pair_shield below_pair} {-3.6}}
    {VDD 6.9 {pair_shield below_pair logic logic_shield_low logic_shield_high}}
    {clk_b 12.1 {latch reset logic}}
    {VSS 8.5 {latch_shield latch reset_shield_high reset_shield_middle reset_shield_low logic} {-15.2 4.0}}
    {latch_n 9.4 {logic_gate_p reset} {-14.6 3.4}}
    {latch_p 10.3 {logic_gate_p reset} {-14.6 3.4}}
    {VSS 11.2 {reset_shield_high reset_shield_middle reset_shield_low logic} {-15.2 4.0}}
    {CLK 29.5 {logic_gate_p reset}}
    {clk_1 30.4 {logic_gate_p logic reset}}
    {clk_2 31.3 {logic_gate_p logic reset}}
    {q 32.2 {logic_gate_p logic reset}}
    {qb 33.1 {logic_gate_p logic reset}}
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc track_y {channel net} {
    global tracks
    return [dict get [dict get $tracks $channel] $net]
}

# Track extents grow with every via that lands on them
set track_span [dict create]
foreach {channel net span} $spans {
    dict set track_span [list $channel $net] $span
}
proc reach {channel net x} {
    global track_span
    set key [list $channel $net]
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] x1 x2
        dict set track_span $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# An m1 stub from y1 to a track, with its via. A stub of a latch node runs on under the
# other latch node's track, so that the two nets' stubs match in length and crossings.
proc stub {channel net x y1} {
    global tracks
    set y [track_y $channel $net]
    set y_end $y
    set pair [dict get $tracks $channel]
    if {($net eq "latch_p" || $net eq "latch_n") && [dict exists $pair latch_p] && [dict exists $pair latch_n]} {
        set ys [list [dict get $pair latch_p] [dict get $pair latch_n]]
        if {$y1 > $y} {
            set y_end [expr {[tcl::mathfunc::min {*}$ys] - 0.16}]
        } else {
            set y_end [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
        }
    }
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y_end)}] [expr {$x + 0.115}] [expr {max($y1, $y_end)}]
    via1 $x $y
    reach $channel $net $x
}

# Source or drain contact stripe, x1 its left edge
proc contact_stripe {diff x1 y w width} {
    set c1 [expr {$x1 + ($width - 0.17) / 2.0}]
    set c2 [expr {$c1 + 0.17}]
    rect ${diff}c $c1 [expr {$y + 0.06}] $c2 [expr {$y + $w - 0.06}]
    rect li $c1 [expr {$y - 0.02}] $c2 [expr {$y + $w + 0.02}]
    rect viali $c1 [expr {$y + 0.06}] $c2 [expr {$y + $w - 0.06}]
    rect m1 [expr {$c1 - 0.03}] $y [expr {$c2 + 0.03}] [expr {$y + $w}]
    return [expr {($c1 + $c2) / 2.0}]
}

# Gate contact beside the diffusion edge y_edge, toward side (1 up, -1 down), with its m1 pad
# at x_pad. Gates shorter than the contact get a widened poly head.
proc gate_contact {gx1 gx2 y_edge side x_pad} {
    set length [expr {$gx2 - $gx1}]
    set far [expr {$y_edge + $side * 0.485}]
    set c1 [expr {$y_edge + $side * 0.235}]
    set c2 [expr {$y_edge + $side * 0.405}]
    set pad [expr {$y_edge + $side * 0.32}]
    if {$length >= 0.33} {
        rect poly $gx1 [expr {min($y_edge, $far)}] $gx2 [expr {max($y_edge, $far)}]
        rect pc [expr {$gx1 + 0.08}] [expr {min($c1, $c2)}] [expr {$gx2 - 0.08}] [expr {max($c1, $c2)}]
        rect li $gx1 [expr {min($c1, $c2)}] $gx2 [expr {max($c1, $c2)}]
        rect viali [expr {$x_pad - 0.085}] [expr {min($c1, $c2)}] [expr {$x_pad + 0.085}] [expr {max($c1, $c2)}]
    } else {
        set head [expr {$y_edge + $side * 0.155}]
        set xc [expr {($gx1 + $gx2) / 2.0}]
        rect poly $gx1 [expr {min($y_edge, $head)}] $gx2 [expr {max($y_edge, $head)}]
        rect poly [expr {$xc - 0.165}] [expr {min($head, $far)}] [expr {$xc + 0.165}] [expr {max($head, $far)}]
        rect pc [expr {$xc - 0.085}] [expr {min($c1, $c2)}] [expr {$xc + 0.085}] [expr {max($c1, $c2)}]
        rect li [expr {$xc - 0.165}] [expr {min($c1, $c2)}] [expr {$xc + 0.165}] [expr {max($c1, $c2)}]
        rect viali [expr {$xc - 0.085}] [expr {min($c1, $c2)}] [expr {$xc + 0.085}] [expr {max($c1, $c2)}]
    }
    rect m1 [expr {$x_pad - 0.16}] [expr {$pad - 0.16}] [expr {$x_pad + 0.16}] [expr {$pad + 0.16}]
    return $pad
}

# Single-finger device with its left edge at x. Source and drain stubs leave on side
# stub_side and the gate on the other side, each to its net's track in that side's channel.
# A net named "." gets no stub.
proc device {type x y w l nets stub_channel gate_channel stub_side} {
    global sd
    set diff [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set gx1 [expr {$x + $sd}]
    set gx2 [expr {$gx1 + $l}]
    rect $diff $x $y [expr {$gx2 + $sd}] [expr {$y + $w}]
    rect $type $gx1 $y $gx2 [expr {$y + $w}]
    lassign $nets net_a gate net_b
    set edge [expr {$stub_side > 0 ? $y + $w : $y}]
    set gate_edge [expr {$stub_side > 0 ? $y : $y + $w}]
    rect poly $gx1 [expr {min($edge, $edge + $stub_side * 0.13)}] $gx2 [expr {max($edge, $edge + $stub_side * 0.13)}]
    set xa [contact_stripe $diff $x $y $w $sd]
    set xb [contact_stripe $diff $gx2 $y $w $sd]
    foreach net [list $net_a $net_b] xs [list $xa $xb] {
        if {$net ne "."} {
            stub $stub_channel $net $xs $edge
        }
    }
    set xg [expr {($gx1 + $gx2) / 2.0}]
    set pad [gate_contact $gx1 $gx2 $gate_edge [expr {-$stub_side}] $xg]
    stub $gate_channel $gate $xg $pad
}

# Substrate or well tap, 0.41 wide and 0.8 high, with its stub
proc tap {kind x y channel net side} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x $y [expr {$x + 0.41}] [expr {$y + 0.8}]
    rect $contact [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y + 0.68}]
    rect li [expr {$x + 0.12}] [expr {$y + 0.04}] [expr {$x + 0.29}] [expr {$y + 0.76}]
    rect viali [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y + 0.68}]
    set xc [expr {$x + 0.205}]
    rect m1 [expr {$xc - 0.115}] [expr {$y + 0.06}] [expr {$xc + 0.115}] [expr {$y + 0.74}]
    if {$channel eq ""} {
        via1 $xc [expr {$y + 0.4}]
        via2 $xc [expr {$y + 0.4}]
    } else {
        stub $channel $net $xc [expr {$side > 0 ? $y + 0.74 : $y + 0.06}]
    }
}

load comparator -silent
snap internal

# Input pair
# Row 1 holds dummy, M8, M9, dummy and row 2 dummy, M9, M8, dummy, so each device's two halves
# sit on a diagonal about the centre. The halves of a row share the tail stripe between them,
# and dummies are islands of their own with every terminal on vdd. Row 1's gates are contacted
# above it and row 2's from the channel between the rows, where the input tracks run. Row 1's
# drains drop through that channel and row 2's leave below it.
set pair_gap 0.3
set active_half [expr {(3 * $pair_sd + 2 * $pair_l) / 2.0}]
set dummy_width [expr {2 * $pair_sd + $pair_l}]
set dummy_inner [expr {$active_half + $pair_gap}]
set dummy_outer [expr {$dummy_inner + $dummy_width}]
set gate_mid [list [expr {-$dummy_inner - $dummy_width / 2.0}] [expr {-$pair_sd / 2.0 - $pair_l / 2.0}] \
    [expr {$pair_sd / 2.0 + $pair_l / 2.0}] [expr {$dummy_inner + $dummy_width / 2.0}]]
set offset 0.5
set row1_pads [list [lindex $gate_mid 0] [expr {[lindex $gate_mid 1] - $offset}] \
    [expr {[lindex $gate_mid 2] + $offset}] [lindex $gate_mid 3]]
set row2_pads [list [lindex $gate_mid 0] [expr {[lindex $gate_mid 1] + $offset}] \
    [expr {[lindex $gate_mid 2] - $offset}] [lindex $gate_mid 3]]

proc pad_to {x y_pad y} {
    rect m1 [expr {$x - 0.115}] [expr {min($y_pad, $y)}] [expr {$x + 0.115}] [expr {max($y_pad, $y)}]
    via1 $x $y
}

# Both rows take their gate contacts and dummy connections on their upper side.
foreach row {1 2} {
    if {$row == 1} {
        set bottom $row1_bottom
        set shield $pair_top_vdd
        set pads $row1_pads
    } else {
        set bottom $row2_bottom
        set shield $shield_low
        set pads $row2_pads
    }
    set top [expr {$bottom + $pair_w}]
    set islands [list [list [expr {-$dummy_outer}] 1] [list [expr {-$active_half}] 2] [list $dummy_inner 1]]
    set stripes {}
    foreach island $islands {
        lassign $island x1 gates
        set x2 [expr {$x1 + ($gates + 1) * $pair_sd + $gates * $pair_l}]
        rect pdiff $x1 $bottom $x2 $top
        for {set k 0} {$k <= $gates} {incr k} {
            set sx [expr {$x1 + $k * ($pair_sd + $pair_l)}]
            set xc [contact_stripe pdiff $sx $bottom $pair_w $pair_sd]
            if {$gates == 1} {
                pad_to $xc $top $shield
            } else {
                lappend stripes $xc
            }
            if {$k < $gates} {
                set gx1 [expr {$sx + $pair_sd}]
                set gx2 [expr {$gx1 + $pair_l}]
                rect pmos $gx1 $bottom $gx2 $top
                rect poly $gx1 [expr {$bottom - 0.13}] $gx2 $bottom
            }
        }
    }
    for {set k 0} {$k < 4} {incr k} {
        set xc [lindex $gate_mid $k]
        set pad($row,$k) [gate_contact [expr {$xc - $pair_l / 2.0}] [expr {$xc + $pair_l / 2.0}] $top 1 [lindex $pads $k]]
    }
    foreach k {0 3} {
        pad_to [lindex $pads $k] $pad($row,$k) $shield
    }
    set pair_stripes($row) $stripes
}

# Shields on vdd, one each side of the input tracks, and the vdd track above row 1
set shield_x1 -6.9
set shield_x2 6.9
foreach y [list $shield_high $shield_low $pair_top_vdd] {
    rect m2 $shield_x1 [expr {$y - 0.16}] $shield_x2 [expr {$y + 0.16}]
}

# INP and INN: m3 lines of equal length from the top edge, mirrored about the centre, each
# with one m2 track across the channel between the two shields
set inp_x [lindex $row1_pads 1]
set inn_x [lindex $row1_pads 2]
foreach x [list $inp_x $inn_x] k {1 2} {
    via1 $x $pad(1,$k)
    via2 $x $pad(1,$k)
}
pad_to [lindex $row2_pads 2] $pad(2,2) $inp_y
pad_to [lindex $row2_pads 1] $pad(2,1) $inn_y
rect m2 [expr {$inp_x - 0.16}] [expr {$inp_y - 0.16}] [expr {[lindex $row2_pads 2] + 0.16}] [expr {$inp_y + 0.16}]
rect m2 [expr {[lindex $row2_pads 1] - 0.16}] [expr {$inn_y - 0.16}] [expr {$inn_x + 0.16}] [expr {$inn_y + 0.16}]
foreach x [list $inp_x $inn_x] y [list $inp_y $inn_y] {
    via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$inn_y - 0.2}] [expr {$x + 0.2}] $input_top
}

# Drains: row 1 down into the channel between the rows and on over row 2 in m3, row 2 down
# to the tracks below
lassign $pair_stripes(1) drain_left tail_stripe drain_right
foreach x [list $drain_left $drain_right] drop [list -$drain_drop_x $drain_drop_x] {
    rect m1 [expr {$x - 0.115}] $drain_drop_y [expr {$x + 0.115}] $row1_bottom
    via1 $x $drain_drop_y
    rect m2 [expr {min($x, $drop) - 0.16}] [expr {$drain_drop_y - 0.16}] [expr {max($x, $drop) + 0.16}] [expr {$drain_drop_y + 0.16}]
}
stub below_pair int_n $drain_left $row2_bottom
stub below_pair int_p $drain_right $row2_bottom

# Tail, M7, with its drain under the middle stripe
set tail_x [expr {-$sd / 2.0 - $tail_l - $sd}]
device pmos $tail_x $row_p_bottom $tail_w $tail_l {VDD clk_b .} below_pair latch 1
rect m1 -0.115 [expr {$row_p_bottom + $tail_w}] 0.115 [expr {$row1_bottom + $pair_w}]

# The tail's vdd stub has a twin on the right, so that M10 and M11 see the same wiring
set twin_x [expr {-($tail_x + $sd / 2.0)}]
rect m1 [expr {$twin_x - 0.115}] [expr {$row_p_bottom + $tail_w}] [expr {$twin_x + 0.115}] [track_y below_pair VDD]
via1 $twin_x [track_y below_pair VDD]

# Latch PMOS, M10 on the left and M11 mirrored on the right
set latch_x1 [expr {-$latch_x - $sd / 2.0 - $latch_l - $sd}]
set latch_x2 [expr {$latch_x - $sd / 2.0}]
device pmos $latch_x1 $row_p_bottom $latch_p_w $latch_l {int_n latch_n latch_p} below_pair latch 1
device pmos $latch_x2 $row_p_bottom $latch_p_w $latch_l {latch_n latch_p int_p} below_pair latch 1

# Row N of the core: latch NMOS M12 and M13, resets M14 to M17, mirrored
set row_n_y [expr {$row_n_top - $switch_w}]
set latch_n_y [expr {$row_n_top - $latch_n_w}]
foreach side {-1 1} {
    if {$side < 0} {
        lassign {int_p latch_p latch_n} int_net own other
    } else {
        lassign {int_n latch_n latch_p} int_net own other
    }
    # reset of the integration node, drain outermost
    set x [expr {$side < 0 ? -4.37 - 2 * $sd - $int_reset_l : 4.37}]
    set nets [expr {$side < 0 ? [list $int_net clk_b VSS] : [list VSS clk_b $int_net]}]
    device nmos $x [expr {$row_n_top - $int_reset_w}] $int_reset_w $int_reset_l $nets latch reset 1
    # latch NMOS, drain inward
    set x [expr {$side < 0 ? -3.8 : 3.8 - 2 * $sd - $latch_l}]
    set nets [expr {$side < 0 ? [list VSS $other $own] : [list $own $other VSS]}]
    device nmos $x $latch_n_y $latch_n_w $latch_l $nets latch reset 1
    # reset of the latch node
    set x [expr {$side < 0 ? -1.5 : 1.5 - 2 * $sd - $switch_l}]
    set nets [expr {$side < 0 ? [list $own clk_b VSS] : [list VSS clk_b $own]}]
    device nmos $x $row_n_y $switch_w $switch_l $nets latch reset 1
}

# Well and substrate taps of the core
tap n -7.105 [expr {$row_p_bottom + 0.2}] below_pair VDD 1
tap n 6.695 [expr {$row_p_bottom + 0.2}] below_pair VDD 1
tap p -7.105 [expr {$row_n_top - 0.8}] latch VSS 1
tap p 6.695 [expr {$row_n_top - 0.8}] latch VSS 1
# The pair's own well taps sit on the vdd risers beside the rows
set pair_taps [list [expr {$row1_bottom + $pair_w / 2.0 - 0.4}] [expr {$row2_bottom + $pair_w / 2.0 - 0.4}]]
foreach y $pair_taps {
    tap n -7.105 $y "" VDD 1
    tap n 6.695 $y "" VDD 1
}
rect nwell -7.4 [expr {$row_p_bottom - 0.18}] 7.4 [expr {$row1_bottom + $pair_w + 0.18}]

# Clock buffer and output latch beside the core, PMOS above NMOS in each column
# The two latch inputs come first, nearest the core, between two tap columns that keep
# their surroundings alike, and the clock buffer comes last.
set logic_columns {
    taps
    {M18 {VDD latch_n q_mid} M20 {VSS latch_n q} 1.26}
    {M22 {qb_mid latch_p VDD} M24 {qb latch_p VSS} 1.26}
    taps
    {M19 {q_mid qb q} M21 {VSS qb q} 1.26}
    {M23 {qb_mid q qb} M25 {VSS q qb} 1.26}
    {M26 {VDD qb OUTP} M27 {VSS qb OUTP} 0.84}
    {M28 {VDD q OUTN} M29 {VSS q OUTN} 0.84}
    {M2 {VDD CLK clk_1} M1 {VSS CLK clk_1} 0.84}
    {M4 {VDD clk_1 clk_2} M3 {VSS clk_1 clk_2} 0.84}
    {M6 {VDD clk_2 clk_b} M5 {VSS clk_2 clk_b} 0.84}
}
set column 0
set logic_top $logic_p_bottom
foreach entry $logic_columns {
    set x [expr {$logic_x0 + $column * $logic_pitch}]
    incr column
    if {$entry eq "taps"} {
        # the first tap column sits where the mirror image of the second falls
        if {$column == 1} {
            set x [expr {$x + 2 * $sd + $switch_l - 0.41}]
        }
        tap n $x [expr {$logic_p_bottom + 0.1}] logic VDD -1
        tap p $x [expr {$logic_n_top - 0.8}] logic VSS 1
        continue
    }
    lassign $entry p_name p_nets n_name n_nets p_w
    device pmoshvt $x $logic_p_bottom $p_w $switch_l $p_nets logic logic_gate_p -1
    device nmos $x [expr {$logic_n_top - $switch_w}] $switch_w $switch_l $n_nets logic reset 1
    set logic_top [expr {max($logic_top, $logic_p_bottom + $p_w)}]
}
rect nwell [expr {$logic_x0 - 0.3}] [expr {$logic_p_bottom - 0.18}] [expr {$x + 1.13}] [expr {$logic_top + 0.18}]

# Risers
foreach riser $risers {
    lassign $riser net x channels extent
    set ys $extent
    foreach channel $channels {
        set y [track_y $channel $net]
        via2 $x $y
        reach $channel $net $x
        lappend ys $y
    }
    if {($net eq "int_p" || $net eq "int_n") && abs($x) < 5} {
        via2 $x $drain_drop_y
        lappend ys $drain_drop_y
    }
    if {$net eq "VDD" && abs($x) == 6.9} {
        lappend ys $shield_high $shield_low $pair_top_vdd {*}[lmap y $pair_taps {expr {$y + 0.4}}]
        foreach y [list $shield_high $shield_low $pair_top_vdd] {
            via2 $x $y
        }
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Tracks
# Integration and latch node tracks are narrower than the rest, to keep their load down.
dict for {key span} $track_span {
    lassign $key channel net
    lassign $span x1 x2
    set y [track_y $channel $net]
    set half [expr {$net in {int_p int_n latch_p latch_n} ? 0.1 : 0.16}]
    rect m2 [expr {$x1 - 0.16}] [expr {$y - $half}] [expr {$x2 + 0.16}] [expr {$y + $half}]
}

# Ports in the schematic's order, on metal in the top cell
proc port_label {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
set top_m3 [expr {$input_top - 0.4}]
port_label INP 1 m3 [expr {$inp_x - 0.2}] $top_m3 [expr {$inp_x + 0.2}] $input_top
port_label INN 2 m3 [expr {$inn_x - 0.2}] $top_m3 [expr {$inn_x + 0.2}] $input_top
set clk_y [track_y logic_gate_p CLK]
port_label CLK 3 m3 29.3 [expr {$clk_y - 0.2}] 29.7 [expr {$clk_y + 0.2}]
foreach name {OUTP OUTN} index {4 5} {
    set y [track_y logic $name]
    lassign [dict get $track_span [list logic $name]] x1 x2
    port_label $name $index m2 [expr {$x2 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
}
set y [track_y below_pair VDD]
port_label VDD 6 m2 -7.06 [expr {$y - 0.16}] -6.74 [expr {$y + 0.16}]
set y [track_y latch VSS]
port_label VSS 7 m2 -7.06 [expr {$y - 0.16}] -6.74 [expr {$y + 0.16}]

# Inner nets named for probes
proc net_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
net_label int_p m1 $drain_left [expr {$row1_bottom + $pair_w / 2.0}]
net_label int_n m1 $drain_right [expr {$row1_bottom + $pair_w / 2.0}]
net_label latch_p m1 -$latch_x [expr {$row_p_bottom + $latch_p_w / 2.0}]
net_label latch_n m1 $latch_x [expr {$row_p_bottom + $latch_p_w / 2.0}]
net_label tail m1 0 [expr {$row2_bottom + $pair_w / 2.0}]
net_label clk_b m2 0 [track_y latch clk_b]

# Written from inside the folder, so that the cell keeps its bare name
file mkdir $out_dir
cd $out_dir
save comparator
gds write comparator
quit -noprompt
