# T-switch for tswitch, run by magic from the project root

set out_dir build/layout

# Columns, by gate centre
set inverter_x 1.0
set input_gate_x 3.0
set ground_x 5.0
set output_gate_x 7.0
set cell_width 8.0

# Rows. NMOS diffusions rise to nmos_top, PMOS diffusions start at pmos_bottom.
set nmos_top 7.0
set pmos_bottom 8.2
set on_y 7.275
set onb_y 7.88
set vss_rail {0.17 0.60}
set vdd_rail {23.59 24.02}

# Sizes as in the schematic
set switch_nmos {6 0.15}
set switch_pmos {15 0.35}
set small {0.42 0.15}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One finger with a contacted strip on either side of the gate. The gate's poly runs from
# poly_from to poly_to, which reaches a gate contact where the finger has one.
proc finger {gate diff contact x y0 w l poly_from poly_to} {
    set y1 [expr {$y0 + $w}]
    set half [expr {$l / 2.0}]
    rect poly [expr {$x - $half}] $poly_from [expr {$x + $half}] $poly_to
    rect $diff [expr {$x - $half - 0.29}] $y0 [expr {$x - $half}] $y1
    rect $diff [expr {$x + $half}] $y0 [expr {$x + $half + 0.29}] $y1
    rect $gate [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    foreach side {-1 1} {
        set inner [expr {$x + $side * ($half + 0.06)}]
        set outer [expr {$x + $side * ($half + 0.23)}]
        set cx1 [expr {min($inner, $outer)}]
        set cx2 [expr {max($inner, $outer)}]
        rect $contact $cx1 [expr {$y0 + 0.06}] $cx2 [expr {$y1 - 0.06}]
        rect li $cx1 [expr {$y0 - 0.02}] $cx2 [expr {$y1 + 0.02}]
        rect mcon $cx1 [expr {$y0 + 0.06}] $cx2 [expr {$y1 - 0.06}]
        rect m1 [expr {$cx1 - 0.03}] $y0 [expr {$cx2 + 0.03}] $y1
    }
}

proc strip_x {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

proc gate_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# A via1 column down a strip, its first metal widened to the via's 0.26 um
proc strip_via {x y0 y1} {
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
}

proc tap {diff contact x1 x2 yc} {
    set c1 [expr {$yc - 0.085}]
    set c2 [expr {$yc + 0.085}]
    rect $diff [expr {$x1 - 0.12}] [expr {$c1 - 0.12}] [expr {$x2 + 0.12}] [expr {$c2 + 0.12}]
    rect $contact $x1 $c1 $x2 $c2
    rect li [expr {$x1 - 0.08}] $c1 [expr {$x2 + 0.08}] $c2
    rect mcon $x1 $c1 $x2 $c2
}

load tswitch -silent
snap internal

lassign $switch_nmos wn ln
lassign $switch_pmos wp lp
lassign $small ws ls
set nmos_bottom [expr {$nmos_top - $wn}]
set pmos_top [expr {$pmos_bottom + $wp}]
set small_bottom [expr {$nmos_top - $ws}]
set small_top [expr {$pmos_bottom + $ws}]

# Well and taps
rect nwell 0.1 7.9 [expr {$cell_width - 0.1}] 24.2
tap psd psc 0.4 [expr {$cell_width - 0.4}] 0.385
tap nsd nsc 0.4 [expr {$cell_width - 0.4}] 23.805
rect m1 0 [lindex $vss_rail 0] $cell_width [lindex $vss_rail 1]

# The kit keeps every PMOS diffusion within 15 um of an n-tap, so a tap column runs down
# the well above the grounding device, between the two PMOS.
rect nsd [expr {$ground_x - 0.205}] 8.6 [expr {$ground_x + 0.205}] 23.9
rect nsc [expr {$ground_x - 0.085}] 8.72 [expr {$ground_x + 0.085}] 23.72
rect li [expr {$ground_x - 0.085}] 8.64 [expr {$ground_x + 0.085}] 23.8
rect m1 0 [lindex $vdd_rail 0] $cell_width [lindex $vdd_rail 1]

# Series gates: NMOS below, PMOS above, strips of one net joined by a second-metal strap
foreach x [list $input_gate_x $output_gate_x] {
    finger nfetlvt ndiff ndc $x $nmos_bottom $wn $ln [expr {$nmos_bottom - 0.13}] $on_y
    finger pfetlvt pdiff pdc $x $pmos_bottom $wp $lp $onb_y [expr {$pmos_top + 0.13}]
    gate_contact $x $on_y
    gate_contact $x $onb_y
    foreach side {-1 1} {
        set xn [strip_x $x $ln $side]
        set xp [strip_x $x $lp $side]
        strip_via $xn $nmos_bottom $nmos_top
        strip_via $xp $pmos_bottom $pmos_top
        set s1 [expr {min($xn, $xp) - 0.13}]
        set s2 [expr {max($xn, $xp) + 0.13}]
        rect m2 $s1 $nmos_bottom $s2 $pmos_top
    }
}

# Grounding device for the middle node, its gate contact on the ONB line
finger nfet ndiff ndc $ground_x $small_bottom $ws $ls [expr {$small_bottom - 0.13}] $onb_y
gate_contact $ground_x $onb_y
set source_x [strip_x $ground_x $ls -1]
rect m1 [expr {$source_x - 0.115}] [lindex $vss_rail 1] [expr {$source_x + 0.115}] $small_bottom
strip_via [strip_x $ground_x $ls 1] $small_bottom $nmos_top

# Middle node across the grounding device
set mid_left [expr {[strip_x $input_gate_x $ln 1] - 0.13}]
set mid_right [expr {[strip_x $output_gate_x $ln -1] + 0.13}]
rect m2 $mid_left 5.5 $mid_right $nmos_top

# ON inverter, one poly gate from the NMOS to the PMOS with its contact on the ON line
finger nfet ndiff ndc $inverter_x $small_bottom $ws $ls [expr {$small_bottom - 0.13}] $nmos_top
finger pfet pdiff pdc $inverter_x $pmos_bottom $ws $ls $nmos_top [expr {$small_top + 0.13}]
gate_contact $inverter_x $on_y
set source_x [strip_x $inverter_x $ls -1]
rect m1 [expr {$source_x - 0.115}] [lindex $vss_rail 1] [expr {$source_x + 0.115}] $small_bottom
rect m1 [expr {$source_x - 0.115}] $small_top [expr {$source_x + 0.115}] [lindex $vdd_rail 0]
set drain_x [strip_x $inverter_x $ls 1]
strip_via $drain_x $small_bottom $nmos_top
strip_via $drain_x $pmos_bottom $small_top
rect m2 [expr {$drain_x - 0.13}] $small_bottom [expr {$drain_x + 0.13}] $small_top

# ONB leaves the inverter's strap clear of the PMOS strips above
set jog_x [expr {$inverter_x + 0.79}]
rect m2 [expr {$drain_x - 0.13}] [expr {$onb_y - 0.13}] [expr {$jog_x + 0.21}] [expr {$onb_y + 0.13}]
rect m1 [expr {$jog_x - 0.24}] [expr {$onb_y - 0.16}] [expr {$jog_x + 0.24}] [expr {$onb_y + 0.16}]
rect via1 [expr {$jog_x - 0.13}] [expr {$onb_y - 0.13}] [expr {$jog_x + 0.13}] [expr {$onb_y + 0.13}]

# Gate lines
rect m1 [expr {$inverter_x - 0.3}] [expr {$on_y - 0.115}] [expr {$output_gate_x + 0.3}] [expr {$on_y + 0.115}]
rect m1 [expr {$jog_x - 0.24}] [expr {$onb_y - 0.115}] [expr {$output_gate_x + 0.3}] [expr {$onb_y + 0.115}]

# Ports in the schematic's order: the input strap at the left end, the bus strap at the right
proc port_label {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
set in_x [strip_x $input_gate_x $lp -1]
set out_x [strip_x $output_gate_x $lp 1]
port_label IN 1 m2 [expr {$in_x - 0.1}] 12.0 [expr {$in_x + 0.1}] 13.0
port_label OUT 2 m2 [expr {$out_x - 0.1}] 12.0 [expr {$out_x + 0.1}] 13.0
port_label ON 3 m1 [expr {$inverter_x - 0.3}] [expr {$on_y - 0.115}] [expr {$inverter_x + 0.3}] [expr {$on_y + 0.115}]
port_label VDD 4 m1 0 [lindex $vdd_rail 0] 1.0 [lindex $vdd_rail 1]
port_label VSS 5 m1 0 [lindex $vss_rail 0] 1.0 [lindex $vss_rail 1]

# Written from inside the folder, so that the cell keeps its bare name
file mkdir $out_dir
cd $out_dir
save tswitch
gds write tswitch
quit -noprompt
