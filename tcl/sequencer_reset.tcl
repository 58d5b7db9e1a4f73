# Unknown sequencer outputs under reset, on the RTL and on the gate netlist
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic sequencer_reset]
}
file mkdir $work

set bench [file join $root benches logic sequencer_reset.sv]
set rtl [file join $root rtl sar_sequencer.sv]
set netlist [file join $root build synth sar_sequencer.v]
set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

# Views
# FUNCTIONAL selects the kit's cell models without specify blocks, and UNIT_DELAY gives their
# flops and latches a 1 ns delay. The models set default_nettype none, so they are read last.
set views [list \
    rtl [list -DFUNCTIONAL -DUNIT_DELAY= $bench $rtl \
             [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]] \
    gates [list -DFUNCTIONAL -DUNIT_DELAY=#1 $bench $netlist \
               [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]]]

foreach file [list $bench $rtl $netlist] {
    if {![file isfile $file]} {
        puts stderr "missing $file (the gate netlist is made by make synth)"
        exit 1
    }
}

set total 0
foreach {view sources} $views {
    set image [file join $work sequencer_reset_$view.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -s sequencer_reset -o $image {*}$sources 2>@1} message]} {
        puts stderr "$view: compile failed\n$message"
        exit 1
    }

    # Reset with pd low and with pd high
    foreach pd {0 1} {
        if {[catch {exec vvp -n $image +pd=$pd 2>@1} log]} {
            puts stderr "$view, pd $pd: simulation failed\n$log"
            exit 1
        }
        set channel [open [file join $work sequencer_reset_${view}_pd$pd.log] w]
        puts $channel $log
        close $channel

        if {![regexp {unknown output bits: (\d+) of (\d+)} $log -> count bits]
            || ![regexp {core_clk not low under reset: ([01])} $log -> core_clk_high]} {
            puts stderr "$view, pd $pd: no count in the simulation log\n$log"
            exit 1
        }
        if {$core_clk_high} {
            puts stderr "$view, pd $pd: core_clk is not low under reset"
            exit 1
        }
        puts stderr "$view, pd $pd: $count of $bits output bits unknown under reset, core_clk low"
        incr total $count
    }
}

puts "unknown_outputs = $total"
