#!/usr/bin/env tclsh
# Calibration bench: one whole-channel run with the trim search and the forced sweep

set root [pwd]
source [file join $root benches lib command_deck.tcl]
source [file join $root benches lib calibration_figures.tcl]

set text [command_deck::run calibration calibration.sp]
if {[catch {calibration::figures [calibration::parse_log $text]} figures]} {
    command_deck::fail calibration $figures
}
dict for {name value} $figures {
    puts "$name = [format %.6g $value]"
}
