#!/usr/bin/env tclsh
# Model bench, with parameters from the blocks at this corner, the model in Icarus and the channel

set root [pwd]
source [file join $root model extract.tcl]
source [file join $root model figures.tcl]
source [file join $root model simulate.tcl]

set dir [command_deck::setup model]

# transistors: the whole channel at the same corner, in its own folder while the rest runs
set channel_run [command_deck::start model channel.sp {} [file join $dir channel]]

set seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}

# parameters, by the same extraction as the model_params bench
if {[catch {model_params::extract model} table]} {
    command_deck::fail model $table
}
set params [file join $dir params.svh]
command_deck::write_file $params [model_params::svh_text $table $::env(SIGNOFF_CORNER)]

# model: one start-up at the corner, the noiseless sweeps, then the seeded noisy ones
# temp_error_c and temp_error_frozen_c are noiseless, as the transistor benches are. The decision
# noise is judged apart, as |mean| + 3 sigma of the error over the seeds (temp_noise_3sigma_c),
# with the trim point's own start-up noisy too.
if {[catch {
    set vvp [model_run::compile $params [file join $dir coetherm_model.vvp]]
    set model_channel [model_run::run $vvp +mode=channel +temp=$::env(SIGNOFF_TEMP) +vdd=$::env(SIGNOFF_VDD)]
    set model_sweep [model_run::run $vvp +mode=sweep +vdd=$::env(SIGNOFF_VDD)]
    set noisy {}
    foreach seed $seeds {
        lappend noisy [model_run::run $vvp +mode=noise +model_noise +model_seed=$seed +vdd=$::env(SIGNOFF_VDD)]
    }
} message]} {
    command_deck::fail model $message
}
command_deck::write_file [file join $dir model_channel.log] $model_channel
command_deck::write_file [file join $dir model_sweep.log] $model_sweep

set channel [command_deck::finish $channel_run]

if {[catch {model_figures::all $model_channel $model_sweep $noisy $channel} figures]} {
    command_deck::fail model $figures
}
dict for {name value} $figures {
    puts "$name = [format %.6g $value]"
}
