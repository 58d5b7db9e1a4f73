# Tests of the command benches' deck writer
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]

# A copy of the project's scripts and decks under a folder with capital letters, with a stand-in
# for the sequencer's image
proc project_copy {name} {
    global project
    set root [file join [makeDirectory $name] NewUser SAR9]
    file mkdir [file join $root build rtl] [file join $root build signoff Run]
    file copy [file join $project tcl] [file join $project benches] $root
    set channel [open [file join $root build rtl sar_sequencer.vvp] w]
    puts -nonewline $channel "sequencer image"
    close $channel
    return $root
}

# Writes the dc_codes deck in a run folder of the copy and returns the folder and the deck
proc write_deck {root} {
    set folder [file join $root build signoff Run]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $root Header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $root Netlist.spice]
    set child [interp create]
    try {
        $child eval [list source [file join $root tcl model_bench.tcl]]
        set deck [$child eval {model::deck dc_codes benches/dc_codes.sp}]
    } finally {
        interp delete $child
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    return [list $folder $text]
}

# The image that ngspice would hand to vvp, read as ngspice reads the deck, in lower case and
# from the run folder
proc image_seen {folder text} {
    if {![regexp {sim_args=\["([^"]+)"\]} [string tolower $text] -> image]} {
        error "no sim_args in the deck"
    }
    set path [file join $folder $image]
    if {![file exists $path]} {
        error "ngspice would not find $image"
    }
    set channel [open $path r]
    set content [read $channel]
    close $channel
    return $content
}

test image-capital-path {a deck written under a folder with capital letters still reaches the image} -body {
    lassign [write_deck [project_copy capitals]] folder text
    image_seen $folder $text
} -result {sequencer image}

test image-missing {a missing image stops the deck writer} -body {
    set root [project_copy missing]
    file delete [file join $root build rtl sar_sequencer.vvp]
    write_deck $root
} -returnCodes error -match glob -result {*sar_sequencer.vvp*}

test includes-kept {the header and netlist keep their case, which .include preserves} -body {
    lassign [write_deck [project_copy includes]] folder text
    list [string match "*Header.spice*" $text] [string match "*Netlist.spice*" $text]
} -result {1 1}

cleanupTests
