# Self-checking sequencer testbench around the real-number model, in Icarus
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic sequencer_bench]
}
file mkdir $work

set sources [list \
    [file join $root rtl sar_sequencer.sv] \
    [file join $root rtl sar9_model.sv] \
    [file join $root benches logic sequencer_bench.sv]]
set image [file join $work sequencer_bench.vvp]
file delete $image

# The clock gate comes from the kit's functional models.
set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
lappend sources -DFUNCTIONAL -DUNIT_DELAY= [file join $models primitives.v] \
    [file join $models sky130_fd_sc_hd.v]

if {[catch {exec iverilog -g2012 -s sequencer_bench -o $image {*}$sources 2>@1} message]} {
    puts stderr "sequencer_bench: compile failed\n$message"
    exit 1
}
if {[catch {exec vvp -n $image 2>@1} log]} {
    puts stderr "sequencer_bench: simulation failed\n$log"
    exit 1
}
set channel [open [file join $work sequencer_bench.log] w]
puts $channel $log
close $channel

if {![regexp -line {^failures = \d+$} $log]} {
    puts stderr "sequencer_bench: no failure count in the simulation log\n$log"
    exit 1
}
foreach line [split $log \n] {
    if {![string match {*$finish called*} $line]} { puts $line }
}
