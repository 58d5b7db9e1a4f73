# Run tables as the converter decks write them, for the tests of the posts

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join $row {  }]"
    }
    close $channel
}

# Conversions every 100 us at the given codes and inputs, as the converter decks write them.
# top_n - top_p holds each conversion's residue, of alternating sign, from 90 to 96 us into its
# period, where decision 9 is read. It is 0.1 V before and 0.2 V after, so that a residue read
# at the wrong edge is seen.
proc conversion_table {codes inputs residues} {
    set names {time done sample vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
        top_p top_n}
    set count [llength $codes]
    set rows {}
    for {set step 0} {$step <= 100 * ($count + 1)} {incr step} {
        set phase [expr {$step % 100}]
        set index [expr {$step / 100}]
        set input [lindex $inputs [expr {min($index, $count - 1)}]]
        set code [expr {$index >= 1 ? [lindex $codes [expr {min($index, $count) - 1}]] : 0}]
        set row [list [expr {$step * 1e-6}] \
            [expr {$index >= 1 && $index <= $count && $phase < 10 ? 1.8 : 0.0}] \
            [expr {$phase < 10 ? 1.8 : 0.0}] \
            [expr {0.6 + $input / 2.0}] [expr {0.6 - $input / 2.0}]]
        for {set bit 8} {$bit >= 0} {incr bit -1} {
            lappend row [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
        if {$index < $count && $phase >= 90 && $phase <= 96} {
            set difference [expr {($index % 2 ? -1 : 1) * [lindex $residues $index]}]
        } elseif {$phase < 90} {
            set difference 0.1
        } else {
            set difference 0.2
        }
        lappend row 0.002 [expr {0.002 + $difference}]
        lappend rows $row
    }
    return [list $names $rows]
}

proc drop_columns {table dropped} {
    lassign $table names rows
    set kept {}
    foreach name $names {
        if {$name ni $dropped} {
            lappend kept $name
        }
    }
    set kept_rows {}
    foreach row $rows {
        set kept_row {}
        foreach name $names value $row {
            if {$name ni $dropped} {
                lappend kept_row $value
            }
        }
        lappend kept_rows $kept_row
    }
    return [list $kept $kept_rows]
}

# Puts 40 us of sleep ahead of a conversion table and adds the clock and pd. The clock rises at
# 8.5 + 10m us and pd is high from 2.5 to 23.5 us, so the first clock edge after the fall is at
# 28.5 us, the first sample cycle lasts until 49.5 us, and done for the first conversion rises
# at 139.5 us, 1 us after the eleventh edge.
proc with_wake {table} {
    lassign $table names rows
    set lead 40
    set first [lindex $rows 0]
    set woken {}
    for {set step 0} {$step < $lead} {incr step} {
        lappend woken [lreplace $first 0 0 [expr {$step * 1e-6}]]
    }
    foreach row $rows {
        lappend woken [lreplace $row 0 0 [expr {[lindex $row 0] + $lead * 1e-6}]]
    }
    set rows {}
    foreach row $woken {
        set step [expr {round([lindex $row 0] * 1e6)}]
        set clock [expr {($step + 1) % 10 < 5 ? 1.8 : 0.0}]
        set pd [expr {$step >= 3 && $step <= 23 ? 1.8 : 0.0}]
        lappend rows [linsert $row 1 $clock $pd]
    }
    return [list [linsert $names 1 clk pd] $rows]
}

# A dc_codes table, with a 2 mV residue in every conversion unless residues are given
proc write_conversions {path codes inputs {residues {}} {dropped {}}} {
    if {[llength $residues] == 0} {
        set residues [lrepeat [llength $codes] 2e-3]
    }
    write_table $path {*}[drop_columns [with_wake [conversion_table $codes $inputs $residues]] \
        $dropped]
}

# A power table: the conversions, 100 nA drawn from 1.8 V and 50 nA from 1.2 V
proc write_power_run {path codes inputs {dropped {}} {last_step end}} {
    lassign [drop_columns [conversion_table $codes $inputs [lrepeat [llength $codes] 2e-3]] \
        [concat top_p top_n $dropped]] names rows
    set powered {}
    foreach row [lrange $rows 0 $last_step] {
        lappend powered [concat $row 1.8 -100e-9 1.2 -50e-9]
    }
    write_table $path [concat $names vdd_source vsupply#branch vref_source vreference#branch] $powered
}
