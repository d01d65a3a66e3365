#!/usr/bin/env tclsh
# Calibration bench: one whole-channel run with the trim search and the forced sweep
# With the argument zero_gap, the bench clock has no gap between its phases.

set root [pwd]
source [file join $root benches lib command_deck.tcl]
source [file join $root benches lib calibration_figures.tcl]

set deck calibration.sp
set source_dir {}
if {[lindex $argv 0] eq "zero_gap"} {
    set dir [command_deck::setup calibration]
    set text [command_deck::read_file [file join $root benches calibration.sp]]
    set text [string map [list {$ROOT/benches/include/clock.inc} {$ROOT/benches/include/clock_zero_gap.inc}] \
        [string map [list {.include $ROOT/benches/include/channel.inc} \
            [string map [list clock.inc clock_zero_gap.inc] [command_deck::read_file [file join $root benches include channel.inc]]]] $text]]
    if {![string match *clock_zero_gap.inc* $text]} {
        command_deck::fail calibration "no clock include to replace"
    }
    command_deck::write_file [file join $dir zero_gap.sp] $text
    set deck zero_gap.sp
    set source_dir $dir
} elseif {[llength $argv] > 0} {
    command_deck::fail calibration "unknown argument [lindex $argv 0]"
}

set text [command_deck::run calibration $deck $source_dir]
if {[catch {calibration::figures [calibration::parse_log $text]} figures]} {
    command_deck::fail calibration $figures
}
dict for {name value} $figures {
    puts "$name = [format %.6g $value]"
}
