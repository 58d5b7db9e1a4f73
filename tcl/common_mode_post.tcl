# Code errors of the input_common_mode bench, grouped by input common mode
source [file join [file dirname [info script]] sar9_measure.tcl]

# Top-plate common mode before decision 9, read at the same point as the residue in dc_codes
proc last_common_mode {table conversion rises} {
    set times [sar9::column $table time]
    set sampled [dict get $conversion sampled]
    set next [sar9::first_after $rises $sampled]
    if {$next eq ""} {
        error "no sample cycle follows the conversion sampled at $sampled s"
    }
    set at [expr {$next - 0.55 * ($next - $sampled) / 9.0}]
    return [expr {0.5 * ([sar9::value_at $times [sar9::column $table top_p] $at]
                         + [sar9::value_at $times [sar9::column $table top_n] $at])}]
}

# Largest absolute code error at each common mode, from pairs of common mode (V) and error,
# keyed by the common mode in whole millivolts
proc worst_by_common_mode {pairs} {
    if {[llength $pairs] == 0} {
        error "no conversions to group"
    }
    set worst [dict create]
    foreach pair $pairs {
        lassign $pair common error
        set key [expr {int(round($common * 1e3))}]
        if {![dict exists $worst $key] || abs($error) > [dict get $worst $key]} {
            dict set worst $key [expr {abs($error)}]
        }
    }
    return $worst
}

proc common_mode_errors {} {
    set supply [sar9::setting SIGNOFF_VDD]
    set vref [sar9::setting SIGNOFF_VREF]
    set table [sar9::read_table [file join [sar9::setting SIGNOFF_DIR] input_common_mode.txt]]
    set conversions [sar9::conversions $table $supply]
    if {[llength $conversions] != 7} {
        error "[llength $conversions] conversions completed, expected 7"
    }
    set times [sar9::column $table time]
    set rises [sar9::crossings $times [sar9::column $table sample] [expr {0.5 * $supply}] rise]

    # Each conversion, and the largest error at its common mode
    set pairs {}
    set index 0
    foreach conversion $conversions {
        incr index
        set sampled [dict get $conversion sampled]
        set common [expr {0.5 * ([sar9::value_at $times [sar9::column $table vin_p] $sampled]
                                 + [sar9::value_at $times [sar9::column $table vin_n] $sampled])}]
        set vdiff [dict get $conversion vdiff]
        set code [dict get $conversion code]
        set ideal [sar9::ideal_code $vdiff $vref]
        set error [expr {$code - $ideal}]
        puts [format "conversion %d: common mode %.4f V, input %+.5f V, code %3d, ideal %3d,\
            top plates %+.1f mV before decision 9" $index $common $vdiff $code $ideal \
            [expr {1e3 * [last_common_mode $table $conversion $rises]}]]

        lappend pairs [list $common $error]
    }
    set worst [worst_by_common_mode $pairs]

    foreach key [lsort -integer [dict keys $worst]] {
        puts "max_error_lsb_at_${key}mv = [dict get $worst $key]"
    }
    puts "max_error_lsb = [sar9::max_abs [dict values $worst]]"
}

if {[info exists ::common_mode_library]} {
    return
}
if {[catch common_mode_errors message]} {
    puts stderr "input_common_mode: $message"
    exit 1
}
