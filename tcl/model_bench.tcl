# SAR9 model benches: block simulations at the run's corner and seed, then the real-number model
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here spectrum.tcl]
source [file join $here linearity.tcl]
source [file join $here sar9_measure.tcl]
source [file join $here sar9_post.tcl]

namespace eval model {
    variable root [file dirname $::here]
    variable points 1024
    variable bin 401
    variable backoff_db 0.5
}

proc model::folder {} {
    return [sar9::setting SIGNOFF_DIR]
}

# Block decks
# A block deck is run as it is committed, after the run's header and netlist. $ROOT is replaced
# here because the decks name the project's files by it.
proc model::deck {name source} {
    variable root
    set channel [open [file join $root $source] r]
    set lines [split [read $channel] "\n"]
    close $channel

    set text [lindex $lines 0]\n
    append text ".include [sar9::setting SIGNOFF_HEADER]\n"
    append text ".include [sar9::setting SIGNOFF_NETLIST]\n"
    append text [string map [list {$ROOT} $root] [join [lrange $lines 1 end] "\n"]]

    # ngspice lowercases the whole deck, d_cosim's sim_args included, so an image named by its
    # absolute path is not found under a folder with capital letters. Each image is copied into
    # the run folder, where ngspice starts, under a lowercase name.
    set images {}
    foreach {match image} [regexp -all -inline {sim_args=\["([^"]+)"\]} $text] {
        if {![dict exists $images "\"$image\""]} {
            set copy cosim[dict size $images]
            file copy -force $image [file join [folder] $copy]
            dict set images "\"$image\"" "\"./$copy\""
        }
    }
    set text [string map $images $text]

    set path [file join [folder] $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs one deck in the run folder and returns the figures it echoes as "name = number".
# A non-zero exit or any error line in the log stops the bench.
proc model::simulate {name source} {
    set deck [deck $name $source]
    set log [file join [folder] $name.log]
    # Decks write their tables into the folder that ngspice starts in.
    cd [folder]
    set status [catch {exec ngspice -b -o $log $deck 2>@1} message]
    if {![file exists $log]} {
        error "$name: ngspice wrote no log: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "$name: ngspice failed, see $log"
    }
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "$name: $line (see $log)"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$name: $key is not a number: $value"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

proc model::take {figures name deck} {
    if {![dict exists $figures $name]} {
        error "$deck printed no $name"
    }
    return [dict get $figures $name]
}

# Model parameters from the block benches
proc model::block_parameters {} {
    set parameters [dict create vref [sar9::setting SIGNOFF_VREF]]

    set dac [simulate dac_capacitance benches/model/dac_capacitance.sp]
    foreach side {p n} {
        for {set group 0} {$group <= 8} {incr group} {
            dict set parameters c_${side}_$group [take $dac c_${side}_$group dac_capacitance]
        }
        dict set parameters c_parasitic_$side [take $dac c_parasitic_$side dac_capacitance]
    }

    set trip [simulate comparator_trip benches/model/comparator_trip.sp]
    foreach name {offset_low_cm offset_middle_cm offset_high_cm} {
        dict set parameters $name [take $trip $name comparator_trip]
    }

    # The noise deck is the one that the comparator_noise row runs. It prints millivolts, and
    # its higher common mode, 0.55 V, is the one that it calls mid.
    set noise [simulate comparator_noise benches/comparator_noise.sp]
    dict set parameters noise_low_cm \
        [expr {[take $noise noise_mv_rms_low_cm comparator_noise] * 1e-3}]
    dict set parameters noise_high_cm \
        [expr {[take $noise noise_mv_rms_mid_cm comparator_noise] * 1e-3}]

    set leakage [simulate reset_leakage benches/model/reset_leakage.sp]
    foreach side {p n} {
        dict set parameters leak_$side [take $leakage leak_$side reset_leakage]
    }

    # The kick bench needs whole conversions on the core, far too long for a block bench, and
    # read at most 0.17 mV over the three corners, so the model's kick term is left at zero.
    dict set parameters kick 0.0
    return $parameters
}

proc model::write_parameters {parameters path} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel
}

proc model::quiet {parameters} {
    dict set parameters noise_low_cm 0.0
    dict set parameters noise_high_cm 0.0
    return $parameters
}

proc model::report_parameters {parameters} {
    dict for {name value} $parameters {
        puts [format "parameter %-14s %s" $name $value]
    }
    set unit [expr {([dict get $parameters c_p_8] + [dict get $parameters c_n_8]) / 2.0}]
    puts "unit_ff = [format %.3f [expr {$unit * 1e15}]]"
    foreach side {p n} {
        puts "c_parasitic_${side}_ff = [format %.1f [expr {[dict get $parameters c_parasitic_$side] * 1e15}]]"
        puts "leak_${side}_pa = [format %.4f [expr {[dict get $parameters leak_$side] * 1e12}]]"
    }
    foreach common {low middle high} {
        puts "offset_${common}_cm_mv = [format %.3f [expr {[dict get $parameters offset_${common}_cm] * 1e3}]]"
    }
    foreach common {low high} {
        puts "noise_${common}_cm_mv = [format %.4f [expr {[dict get $parameters noise_${common}_cm] * 1e3}]]"
    }
}

# Model runs
proc model::compile {} {
    variable root
    set image [file join [folder] model.vvp]
    set sources [lmap file {rtl/sar_sequencer.sv rtl/sar9_model.sv benches/model/model_tb.sv} {
        file join $root $file
    }]
    # The sequencer's clock gate comes from the kit's functional models.
    set models [file join [sar9::setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd verilog]
    lappend sources -DFUNCTIONAL -DUNIT_DELAY= [file join $models primitives.v] \
        [file join $models sky130_fd_sc_hd.v]
    if {[catch {exec iverilog -g2012 -Wall -s model_tb -o $image {*}$sources 2>@1} message]} {
        error "the model does not compile: $message"
    }
    return $image
}

proc model::run {image args} {
    if {[catch {exec vvp -n $image {*}$args 2>@1} message]} {
        error "the model run failed: $message"
    }
}

proc model::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        return $::env(SIGNOFF_SEED)
    }
    return 1
}

# Spectrum and linearity tables for the datasheet's plots
proc model::write_spectrum {codes path} {
    variable points
    set powers [spectrum::power_spectrum $codes]
    set full_scale [expr {256.0 * 256.0 / 2.0}]
    set channel [open $path w]
    puts $channel "# bin frequency_hz power_dbfs"
    set index 0
    foreach power $powers {
        if {$index > 0} {
            set level [expr {$power > 0 ? 10.0 * log10($power / $full_scale) : -200.0}]
            puts $channel [format "%d %.4f %.3f" $index [expr {$index * 1e4 / $points}] $level]
        }
        incr index
    }
    close $channel
}

proc model::write_linearity {dnl inl path} {
    set channel [open $path w]
    puts $channel "# code dnl_lsb inl_lsb"
    for {set code 1} {$code <= 510} {incr code} {
        puts $channel [format "%d %.5f %.5f" $code [lindex $dnl [expr {$code - 1}]] \
            [lindex $inl [expr {$code - 1}]]]
    }
    close $channel
}

# Model bench
# SNDR of a -0.5 dBFS coherent sine with the comparator's noise drawn from the run's seed, and
# DNL from the transition levels with the noise off.
proc model::bench {} {
    variable points
    variable bin
    variable backoff_db
    set parameters [block_parameters]
    report_parameters $parameters
    set noisy [file join [folder] parameters.txt]
    set silent [file join [folder] parameters_quiet.txt]
    write_parameters $parameters $noisy
    write_parameters [quiet $parameters] $silent
    set image [compile]

    set amplitude [expr {[dict get $parameters vref] * pow(10.0, -$backoff_db / 20.0)}]
    set record [file join [folder] record.txt]
    run $image +sar9_parameters=$noisy +sar9_seed=[seed] +record=$record \
        +points=$points +bin=$bin +amplitude=$amplitude
    set codes [spectrum::read_codes $record $points]
    spectrum::check_signal_bin $codes $bin
    set sndr [spectrum::sndr_db $codes $bin]
    write_spectrum $codes [file join [folder] spectrum.txt]

    set levels_path [file join [folder] levels.txt]
    run $image +sar9_parameters=$silent +levels=$levels_path
    set levels [linearity::read_levels $levels_path]
    set dnl [linearity::dnl $levels]
    set inl [linearity::inl $levels]
    write_linearity $dnl $inl [file join [folder] linearity.txt]

    puts "sndr_db = [format %.3f $sndr]"
    puts "enob_bits = [format %.3f [expr {($sndr - 1.76) / 6.02}]]"
    puts "dnl_max_lsb = [format %.4f [linearity::worst $dnl]]"
    puts "inl_max_lsb = [format %.4f [linearity::worst $inl]]"
}

# Codes bench
# The eight dc_codes inputs convert on the transistors. At a corner without mismatch the same
# source voltages, read where sampling ended, then convert on the model with this corner's
# block parameters, and the codes and the top-plate differences before decision 9 are compared.
# The transistors are silent in a transient, so the model's noise is off.
proc model::codes {} {
    simulate dc_codes benches/dc_codes.sp
    set table [sar9::read_table [file join [folder] dc_codes.txt]]
    set conversions [report_dc_codes $table]

    # The block decks draw their own mismatch and not the converter's, so at a mismatch sample
    # the model would be compared with another sample of each block.
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        puts "mismatch sample $::env(SIGNOFF_SEED): transistors alone, no model run and no\
            max_diff_lsb, because the block decks would draw other samples of the blocks"
        return
    }

    set times [sar9::column $table time]
    set inputs [file join [folder] inputs.txt]
    set channel [open $inputs w]
    foreach conversion $conversions {
        set sampled [dict get $conversion sampled]
        puts $channel [format "%.9f %.9f" \
            [sar9::value_at $times [sar9::column $table vin_p] $sampled] \
            [sar9::value_at $times [sar9::column $table vin_n] $sampled]]
    }
    close $channel

    set parameters [block_parameters]
    report_parameters $parameters
    set parameters [quiet $parameters]
    set path [file join [folder] parameters_quiet.txt]
    write_parameters $parameters $path
    set image [compile]
    set codes_path [file join [folder] model_codes.txt]
    run $image +sar9_parameters=$path +inputs=$inputs +codes=$codes_path

    set channel [open $codes_path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] != 8} {
        error "$codes_path: [llength $lines] model codes, expected 8"
    }
    set code_differences {}
    set residue_differences {}
    foreach conversion $conversions line $lines {
        if {![regexp {^\S+ \S+ (\d+) (\S+)$} $line -> code residue]
            || ![string is double -strict $residue]} {
            error "$codes_path: unreadable line: $line"
        }
        set transistor [dict get $conversion code]
        set held [dict get $conversion difference]
        puts [format "input %+.5f V: transistors %3d, model %3d; before decision 9\
            transistors %+.4f mV, model %+.4f mV" [dict get $conversion vdiff] $transistor $code \
            [expr {$held * 1e3}] [expr {$residue * 1e3}]]
        lappend code_differences [expr {$code - $transistor}]
        lappend residue_differences [expr {$residue - $held}]
    }
    puts "max_diff_lsb = [sar9::max_abs $code_differences]"
    puts "max_residue_diff_mv = [format %.4f [expr {[sar9::max_abs $residue_differences] * 1e3}]]"
}

# Run as a command bench, or sourced by the tests
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [lindex $argv 0] ni {bench codes}} {
        puts stderr "usage: tclsh tcl/model_bench.tcl bench|codes"
        exit 2
    }
    if {[catch {model::[lindex $argv 0]} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
