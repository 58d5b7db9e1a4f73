# Power and sleep tables as the power-down decks write them, for the tests of their posts
source [file join [file dirname [info script]] tables.tcl]

# The power run: conversions every 100 us on a 1 us grid and a 10 us clock that rises at
# 9.5 us + n 10 us. pd rises at 502.5 us, done falls with the clock at 509.5 us, the ring parks
# at 529.5 us and the gate holds back the edge at 539.5 us. The rails draw 100 nA from 1.8 V
# and 50 nA from 1.2 V, and from 545 us on the given sleep currents. Changes map a column to
# a list of a first step and a value, which overrides that column from the step on.
proc power_sleep_rows {codes inputs sleep_currents last_step changes} {
    lassign [drop_columns [conversion_table $codes $inputs [lrepeat [llength $codes] 2e-3]] {}] \
        names rows
    lassign $sleep_currents sleep_supply sleep_reference
    set names [concat $names core_clk clk pd vdd_source vsupply#branch vref_source vreference#branch]
    set extended {}
    for {set step 0} {$step <= $last_step} {incr step} {
        if {$step < [llength $rows]} {
            set row [lindex $rows $step]
        } else {
            set row [lreplace [lindex $rows end] 0 0 [expr {$step * 1e-6}]]
        }
        set clock [expr {$step % 10 < 5 ? 1.8 : 0.0}]
        if {$step >= 530} {
            lset row [lsearch $names sample] 1.8
            lset row [lsearch $names top_p] 0.001
            lset row [lsearch $names top_n] 0.001
        }
        lappend row [expr {$step < 535 ? $clock : 0.0}] $clock [expr {$step >= 503 ? 1.8 : 0.0}]
        if {$step >= 545} {
            lappend row 1.8 [expr {-$sleep_supply}] 1.2 [expr {-$sleep_reference}]
        } else {
            lappend row 1.8 -100e-9 1.2 -50e-9
        }
        dict for {name change} $changes {
            lassign $change first value
            if {$step >= $first} {
                lset row [lsearch $names $name] $value
            }
        }
        lappend extended $row
    }
    return [list $names $extended]
}

proc write_power_sleep_run {path codes inputs {sleep_currents {5e-9 1e-9}} {last_step 600}
                            {changes {}} {dropped {}}} {
    write_table $path {*}[drop_columns \
        [power_sleep_rows $codes $inputs $sleep_currents $last_step $changes] $dropped]
}

# The sleep run: reset to 25 us, the ring leaves sampling at 29.5 us, pd rises at 32.5 us, the
# ring parks at 59.5 us and the gate holds back the edge at 69.5 us. The rails draw the running
# currents to 75 us and the sleep currents after. dout stays at zero and done low.
proc sleep_rows {sleep_currents last_step changes} {
    set names {time sample core_clk clk pd vdd_source vsupply#branch vref_source vreference#branch
        top_p top_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done}
    set rows {}
    for {set step 0} {$step <= $last_step} {incr step} {
        set clock [expr {$step % 10 < 5 ? 1.8 : 0.0}]
        set running [expr {$step >= 25 && $step < 65}]
        set sample [expr {$step >= 30 && $step < 60 ? 0.0 : 1.8}]
        set row [list [expr {$step * 1e-6}] $sample [expr {$running ? $clock : 0.0}] $clock \
            [expr {$step >= 33 ? 1.8 : 0.0}]]
        if {$step >= 75} {
            lappend row 1.8 [expr {-[lindex $sleep_currents 0]}] 1.2 [expr {-[lindex $sleep_currents 1]}]
        } else {
            lappend row 1.8 -100e-9 1.2 -50e-9
        }
        lappend row [expr {$sample > 0 ? 0.001 : 0.3}] [expr {$sample > 0 ? 0.001 : 0.4}]
        lappend row {*}[lrepeat 10 0.0]
        dict for {name change} $changes {
            lassign $change first value
            if {$step >= $first} {
                lset row [lsearch $names $name] $value
            }
        }
        lappend rows $row
    }
    return [list $names $rows]
}

proc write_sleep_run {path {sleep_currents {5e-9 1e-9}} {last_step 130} {changes {}} {dropped {}}} {
    write_table $path {*}[drop_columns [sleep_rows $sleep_currents $last_step $changes] $dropped]
}
