#!/usr/bin/env tclsh
# Model parameters at the sign-off corner, written to params.svh in the run folder

source [file join [pwd] model extract.tcl]

set dir [command_deck::setup model_params]
if {[catch {model_params::extract model_params} table]} {
    command_deck::fail model_params $table
}
command_deck::write_file [file join $dir params.svh] [model_params::svh_text $table $::env(SIGNOFF_CORNER)]
puts [join [model_params::figure_lines $table] \n]
