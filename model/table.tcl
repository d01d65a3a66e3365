#!/usr/bin/env tclsh
# The model alone at each corner with its committed parameters: out - vcm and the temperature error

set root [pwd]
source [file join $root model figures.tcl]
source [file join $root model simulate.tcl]

set corners {tt ss_cold ff_hot}
if {[llength $argv] > 0} {
    set corners $argv
}
set supplies {tt 1.8 ss_cold 1.62 ff_hot 1.98}
set dir [file join $root build model table]
file mkdir $dir

set failed 0
foreach corner $corners {
    if {[catch {
        set vvp [model_run::compile [file join $root model params $corner.svh] [file join $dir $corner.vvp]]
        set text [model_run::run $vvp +mode=sweep +vdd=[dict get $supplies $corner]]
        set reference [model_figures::reference $text]
        set levels [model_figures::sweep $text calibrated]
        set frozen_levels [model_figures::sweep $text frozen]
        set calibrated [model_figures::temperature_errors $levels $reference]
        set frozen [model_figures::temperature_errors $frozen_levels $reference]
        set codes [dict create]
        foreach line [split $text \n] {
            if {[lindex $line 0] eq "calibrated"} {
                dict set codes [lindex $line 1] [lindex $line 3]
            }
        }
    } message]} {
        puts stderr "model $corner: $message"
        set failed 1
        continue
    }
    puts "Model at $corner, parameters from model/params/$corner.svh, noiseless"
    puts [format "%8s %14s %8s %16s %14s" "T (C)" "out-vcm (mV)" "code" "calibrated (C)" "frozen (C)"]
    foreach celsius $model_figures::temps {
        puts [format "%8d %14.3f %8s %16.3f %14.3f" $celsius [dict get $levels $celsius] \
            [dict get $codes $celsius] [dict get $calibrated $celsius] [dict get $frozen $celsius]]
    }
    puts [format "worst error: %.3f C calibrated at each temperature, %.3f C with the code found at 27 C" \
        [expr {abs([model_figures::worst [dict values $calibrated]])}] \
        [expr {abs([model_figures::worst [dict values $frozen]])}]]
    puts ""
}
exit $failed
