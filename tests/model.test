# Tests of the model's parameter extraction and of the model bench's figures
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model extract.tcl]
source [file join $root model figures.tcl]

proc read_case {name} {
    command_deck::read_file [file join $::root tests cases model $name]
}

proc edit_line {text prefix replacement} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "$prefix*" $line]} {
            set line $replacement
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc reversed {text} {
    join [lreverse [split $text \n]] \n
}

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}g $value}
}

proc picked {table names} {
    lmap name $names {format %.6g [dict get $table $name]}
}

# slew then one time constant, as the model moves out; a 1 ns grid from 1.9 to 3.0 us
proc settling_wave {start middle final edges} {
    set times {}
    set levels {}
    for {set step 0} {$step <= 1100} {incr step} {
        set time [expr {1.9e-6 + 1e-9 * $step}]
        set level $start
        set segments [list [list [lindex $edges 0 0] $start $middle {*}[lrange [lindex $edges 0] 1 end]] \
            [list [lindex $edges 1 0] $middle $final {*}[lrange [lindex $edges 1] 1 end]]]
        foreach segment $segments {
            lassign $segment edge from to slew tau delay
            set begin [expr {$edge + $delay}]
            if {$time <= $begin} {
                break
            }
            set size [expr {abs($to - $from)}]
            set sign [expr {$to > $from ? 1.0 : -1.0}]
            set elapsed [expr {$time - $begin}]
            if {$size <= $slew * $tau} {
                set level [expr {$to - ($to - $from) * exp(-$elapsed / $tau)}]
            } else {
                set linear [expr {($size - $slew * $tau) / $slew}]
                if {$elapsed < $linear} {
                    set level [expr {$from + $sign * $slew * $elapsed}]
                } else {
                    set level [expr {$to - $sign * $slew * $tau * exp(-($elapsed - $linear) / $tau)}]
                }
            }
        }
        lappend times $time
        lappend levels $level
    }
    return [list $times $levels]
}

# reset edge at 2.011 us from the PTAT level down, then the amplify edge at 2.511 us back up
set edges {{2.011e-6 27e6 5e-9 4e-9} {2.511e-6 5e6 30e-9 12e-9}}
lassign [settling_wave 0.2705 0.0004 0.2705 $edges] wave_times wave_levels

# sweep lines with known temperature errors after the trim at 27 C
proc sweep_text {reference calibrated frozen} {
    set lines [list [format "reference 27 %.6f 123 122.3" $reference]]
    foreach {tag errors} [list frozen $frozen calibrated $calibrated] {
        foreach celsius $model_figures::temps {
            set error [expr {[dict exists $errors $celsius] ? [dict get $errors $celsius] : 0.0}]
            lappend lines [format "%s %d %.6f 123" $tag $celsius \
                [expr {$reference * ($celsius + $error + 273.15) / 300.15}]]
        }
    }
    join $lines \n
}

# pnp table

test dvbe-known {the table in volts, first, 27 C neighbours and last} -body {
    set table [model_params::dvbe_table [read_case pnp_table.log]]
    rounded [list [llength $table] [lindex $table 0] [lindex $table 4] [lindex $table end]]
} -result {12 0.042 0.0528 0.0717}

test dvbe-missing {a table without 80 C fails} -body {
    model_params::dvbe_table [edit_line [read_case pnp_table.log] "dvbe 80 " ""]
} -returnCodes error -result "no dvbe at 80 C"

test dvbe-garbled {a word for a value fails} -body {
    model_params::dvbe_table [edit_line [read_case pnp_table.log] "dvbe 50 " "dvbe 50 abc"]
} -returnCodes error -result {dvbe value is not a number: "abc"}

test dvbe-sign {a negative dVBE, e1 and e8 swapped, fails} -body {
    model_params::dvbe_table [edit_line [read_case pnp_table.log] "dvbe 50 " "dvbe 50 -58200"]
} -returnCodes error -result "dvbe at 50 C is not positive: -58200 uV"

# capacitors and OTA gain

test dc-known {capacitances in farads and the gain at each end} -body {
    picked [model_params::amplifier_dc [read_case amplifier_dc.log]] \
        {CAP_SAMPLE CAP_FEEDBACK CAP_INPUT_COLD CAP_INPUT_ROOM CAP_INPUT_HOT OTA_GAIN_COLD OTA_GAIN_ROOM OTA_GAIN_HOT}
} -result {1e-12 2e-13 1.15e-12 1.2e-12 1.25e-12 2500 2000 1600}

test dc-reversed {the same figures with the lines reversed} -body {
    picked [model_params::amplifier_dc [reversed [read_case amplifier_dc.log]]] \
        {CAP_INPUT_ROOM OTA_GAIN_COLD OTA_GAIN_ROOM OTA_GAIN_HOT}
} -result {1.2e-12 2500 2000 1600}

test dc-missing {no OTA point without shift at 125 C fails} -body {
    model_params::amplifier_dc [edit_line [read_case amplifier_dc.log] "ota 125 0 " ""]
} -returnCodes error -result "no OTA point without shift at 125 C"

test dc-short {a sweep that stops below the PTAT level fails} -body {
    set text [read_case amplifier_dc.log]
    foreach shift {-450 -400 -350 -300} {
        set text [edit_line $text "ota 125 $shift " ""]
    }
    model_params::amplifier_dc $text
} -returnCodes error -result "the OTA sweep at 125 C does not reach 810 mV"

test dc-sign {an input that falls as out rises fails} -body {
    set text [read_case amplifier_dc.log]
    set text [edit_line $text "ota 27 -300 " "ota 27 -300 750 -600"]
    set text [edit_line $text "ota 27 -250 " "ota 27 -250 700 -600"]
    model_params::amplifier_dc $text
} -returnCodes error -result "OTA gain at 27 C cannot be formed: the input did not rise with out"

test dc-coupling {out's own pull on the summing node keeps its sign} -body {
    picked [model_params::amplifier_dc [read_case amplifier_dc.log]] {CAP_COUPLING_COLD CAP_COUPLING_ROOM CAP_COUPLING_HOT}
} -result {5e-16 5.5e-16 -6e-16}

test dc-coupling-missing {a missing coupling at one end fails} -body {
    model_params::amplifier_dc [edit_line [read_case amplifier_dc.log] "capacitor coupling 27" ""]
} -returnCodes error -result "expected one coupling capacitance at 27 C, found 0"

test dc-no-capacitor {a missing capacitor fails} -body {
    model_params::amplifier_dc [edit_line [read_case amplifier_dc.log] "capacitor feedback" ""]
} -returnCodes error -result "capacitor feedback is missing"

# zero-input levels

set level_names {OFFSET_COLD_LOW OFFSET_ROOM_MID OFFSET_HOT_HIGH INJECTION_COLD_LOW INJECTION_ROOM_MID INJECTION_HOT_HIGH}

test levels-known {offset from the reset level, injection from amplify less reset} -body {
    picked [model_params::zero_levels [read_case amplifier_tran.log]] $level_names
} -result {-0.01 0.0004 0.012 0.0001 8e-05 0.00013}

test levels-reversed {the same figures with the lines reversed} -body {
    picked [model_params::zero_levels [reversed [read_case amplifier_tran.log]]] $level_names
} -result {-0.01 0.0004 0.012 0.0001 8e-05 0.00013}

test levels-missing {a missing code fails} -body {
    model_params::zero_levels [edit_line [read_case amplifier_tran.log] "level 125 255 " ""]
} -returnCodes error -result "no zero-input level at 125 255"

test levels-twice {a level printed twice fails} -body {
    model_params::zero_levels [edit_line [read_case amplifier_tran.log] "level 125 255 " "level 27 0 1 2"]
} -returnCodes error -result "zero-input level 27 0 printed twice"

test levels-garbled {a level line with a word fails} -body {
    model_params::zero_levels [edit_line [read_case amplifier_tran.log] "level 27 128 " "level 27 128 400 x"]
} -returnCodes error -result {level value is not a number: "x"}

test levels-trim-sign {a trim that lowers out with the code fails} -body {
    set text [edit_line [read_case amplifier_tran.log] "level 27 0 " "level 27 0 11500 11600"]
    model_params::zero_levels [edit_line $text "level 27 255 " "level 27 255 -10500 -10420"]
} -returnCodes error -result "the zero-input level does not rise with the code at 27 C"

# settling fit

test fit-amplify {slew, time constant and delay of a rising step} -body {
    set fit [model_params::fit_settling $wave_times $wave_levels 2.511e-6 490e-9]
    list [format %.4g [dict get $fit slew]] [format %.4g [dict get $fit tau]] [format %.3g [dict get $fit delay]]
} -result {5e+06 3e-08 1.2e-08}

test fit-reset {a falling step gives the same three with their own values} -body {
    set fit [model_params::fit_settling $wave_times $wave_levels 2.011e-6 490e-9]
    list [format %.4g [dict get $fit slew]] [format %.4g [dict get $fit tau]] [format %.3g [dict get $fit delay]]
} -result {2.7e+07 5e-09 4e-09}

test fit-exponential {a step smaller than slew times tau is one exponential} -body {
    lassign [settling_wave 0.05 0.0 0.04 {{2.011e-6 27e6 5e-9 4e-9} {2.511e-6 5e6 30e-9 12e-9}}] times levels
    set fit [model_params::fit_settling $times $levels 2.511e-6 490e-9]
    list [format %.4g [dict get $fit tau]] [format %.2g [dict get $fit delay]]
} -result {3e-08 1.2e-08}

test fit-no-step {a flat phase fails} -body {
    set flat [lmap level $wave_levels {expr {0.001}}]
    model_params::fit_settling $wave_times $flat 2.511e-6 490e-9
} -returnCodes error -result "no step at 2.511e-06 s: 0 V"

test settling-file {both edges from a waveform file, and a garbled file fails} -body {
    set lines {}
    foreach time $wave_times level $wave_levels {
        lappend lines [format "%.10e %.10e %.10e %.10e" $time [expr {$level + 0.45}] $time 0.45]
    }
    set path [makeFile [join $lines \n] settle_wave.txt]
    set fit [model_params::settling $path]
    set good [rounded [lmap name {SLEW_AMPLIFY TAU_AMPLIFY SLEW_RESET TAU_RESET} {dict get $fit $name}] 4]
    set path [makeFile "[join [lrange $lines 0 500] \n]\n1e-6 0.4 nan" settle_wave.txt]
    list $good [catch {model_params::settling $path} message] $message
} -result {{5e+06 3e-08 2.7e+07 5e-09} 1 {garbled waveform line: "1e-6 0.4 nan"}}

# comparator and decision noise

test comparator-known {thresholds in volts, both states} -body {
    picked [model_params::comparator [read_case comparator.log]] {THRESHOLD_STRAIGHT THRESHOLD_SWAPPED}
} -result {1.25e-05 -3.75e-05}

test comparator-missing {a log without the swapped state fails} -body {
    model_params::comparator [edit_line [read_case comparator.log] "offset_swap_mv" ""]
} -returnCodes error -result "offset_swap_mv is missing"

test decision-known {one decision's noise in volts} -body {
    picked [model_params::decision [read_case decision_sum.log]] DECISION_NOISE
} -result 0.00010938

test decision-garbled {a garbled figure fails} -body {
    model_params::decision [edit_line [read_case decision_sum.log] "decision_uv" "decision_uv = nan"]
} -returnCodes error -result {decision_uv is not a number: "nan"}

# assembled file

test assemble-missing {a parameter that no run gave fails} -body {
    model_params::assemble [model_params::dvbe_table [read_case pnp_table.log]] \
        [list [model_params::amplifier_dc [read_case amplifier_dc.log]]]
} -returnCodes error -result "SLEW_AMPLIFY was not extracted"

test assemble-file {every parameter, rounded, and the generated file's first lines} -body {
    set table [model_params::assemble [model_params::dvbe_table [read_case pnp_table.log]] [list \
        [model_params::amplifier_dc [read_case amplifier_dc.log]] \
        [model_params::zero_levels [read_case amplifier_tran.log]] \
        [dict create SLEW_AMPLIFY 4449132.7 TAU_AMPLIFY 3.4156512e-8 DELAY_AMPLIFY 2.0542612e-8 \
            SLEW_RESET 2.7877e7 TAU_RESET 2.491e-9 DELAY_RESET 4.16e-9] \
        [model_params::comparator [read_case comparator.log]] \
        [model_params::decision [read_case decision_sum.log]]]]
    set lines [split [model_params::svh_text $table tt] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lsearch -inline $lines "*SLEW_AMPLIFY*"] \
        [lindex [model_params::figure_lines $table] 0]
} -result [list 52 "// Generated by model/params.tcl (make model-params) for corner tt, not to be edited" \
    "localparam real DVBE_M40 = 0.042;" "localparam real SLEW_AMPLIFY = 4.44913e+06;" "dvbe_m40_mv = 42"]

# model against transistors

test output-known {each level's difference in uV, worst by magnitude} -body {
    picked [model_figures::differences [read_case model_channel.log] [read_case channel.log]] \
        {zero_level_error_uv ptat_error_uv settle_error_uv output_error_uv}
} -result {18 400 -600 600}

test output-positive {a larger positive difference wins over a negative one} -body {
    set channel [edit_line [read_case channel.log] "settle_mv" "settle_mv = 270.3"]
    set channel [edit_line $channel "ptat_mv" "ptat_mv = 269.8"]
    picked [model_figures::differences [read_case model_channel.log] $channel] {settle_error_uv output_error_uv}
} -result {100 700}

test output-missing {a channel log without the settling sample fails} -body {
    model_figures::differences [read_case model_channel.log] [edit_line [read_case channel.log] "settle_mv" ""]
} -returnCodes error -result "settle_mv is missing"

test worst-both-orders {the worst keeps its sign in either order} -body {
    list [model_figures::worst {1.0 -3.0 2.0}] [model_figures::worst {-1.0 3.0 -2.0}] [model_figures::worst {-2.0 1.0}]
} -result {-3.0 3.0 -2.0}

# temperature error

test temperature-known {calibrated and frozen errors after the trim at 27 C} -body {
    set text [read_case model_sweep.log]
    set reference [model_figures::reference $text]
    set clean [model_figures::temperature_errors [model_figures::sweep $text calibrated] $reference]
    set frozen [model_figures::temperature_errors [model_figures::sweep $text frozen] $reference]
    list [format %.4f [dict get $clean -40]] [format %.4f [dict get $clean 50]] [format %.4f [dict get $clean 125]] \
        [format %.4f [model_figures::worst [dict values $clean]]] [format %.4f [model_figures::worst [dict values $frozen]]]
} -result {-0.8000 0.3000 1.2000 1.2000 2.0000}

test temperature-scale {out 1% high at 125 C reads 1% of 398.15 K high} -body {
    set reference 270.0
    format %.2f [model_figures::reading [expr {1.01 * $reference * 398.15 / 300.15}] $reference]
} -result 128.98

test temperature-reversed {the same worst with the lines reversed, and a larger cold error wins} -body {
    set text [reversed [read_case model_sweep.log]]
    set first [model_figures::all [read_case model_channel.log] $text [list $text $text] [read_case channel.log]]
    set text [sweep_text 270.0 {-40 -1.5 125 1.2} {}]
    set second [model_figures::all [read_case model_channel.log] $text [list $text $text] [read_case channel.log]]
    list [picked $first {temp_error_c temp_error_frozen_c}] [picked $second temp_error_c]
} -result {{1.2 2} 1.5}

test temperature-missing {a sweep without 95 C fails} -body {
    set text [edit_line [read_case model_sweep.log] "calibrated 95 " ""]
    model_figures::sweep $text calibrated
} -returnCodes error -result "no calibrated level at 95 C"

test temperature-garbled {a word for a level fails} -body {
    set text [edit_line [read_case model_sweep.log] "frozen 65 " "frozen 65 high 123"]
    model_figures::sweep $text frozen
} -returnCodes error -result {frozen level is not a number: "high"}

test reference-missing {a sweep without its trim point fails} -body {
    model_figures::reference [edit_line [read_case model_sweep.log] "reference" ""]
} -returnCodes error -result "expected one reference level at 27.0 C, found 0"

# decision noise over seeds

test noise-known {two seeds 0.1 C either side: mean 0, sigma 0.1 sqrt 2} -body {
    set clean [sweep_text 270.0 {} {}]
    set noisy [list [sweep_text 270.0 {-40 0.1 125 0.1} {}] [sweep_text 270.0 {-40 -0.1 125 -0.1} {}]]
    picked [model_figures::all [read_case model_channel.log] $clean $noisy [read_case channel.log]] temp_noise_3sigma_c
} -result 0.424264

test noise-offset {a shift common to every seed adds its mean} -body {
    set clean [sweep_text 270.0 {} {}]
    set noisy [list [sweep_text 270.0 {50 0.3} {}] [sweep_text 270.0 {50 0.3} {}]]
    picked [model_figures::all [read_case model_channel.log] $clean $noisy [read_case channel.log]] temp_noise_3sigma_c
} -result 0.3

test noise-one-seed {one seed cannot give a sigma} -body {
    set clean [sweep_text 270.0 {} {}]
    model_figures::all [read_case model_channel.log] $clean [list $clean] [read_case channel.log]
} -returnCodes error -result "noise needs two seeds or more, got 1"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
