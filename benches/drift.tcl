#!/usr/bin/env tclsh
# Drift bench: trim search on forced codes at 27 C and 1.8 V, the code then held at the range's ends

set root [pwd]
source [file join $root benches lib command_deck.tcl]
source [file join $root benches lib drift_figures.tcl]

set text [command_deck::run drift drift.sp]
if {[catch {drift::figures $text} figures]} {
    command_deck::fail drift $figures
}
dict for {name value} $figures {
    puts "$name = [format %.6g $value]"
}
