# Model parameters from block simulations, with the decks' runs and the figures read from them

source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib command_deck.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib number.tcl]
source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval model_params {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable table_temps {-40 -25 -10 5 20 35 50 65 80 95 110 125}
    variable end_temps {-40 27 125}
    variable codes {0 128 255}
}

# svh names and figures, in the file's order
proc model_params::names {} {
    variable table_temps
    set names {}
    foreach celsius $table_temps {
        set tag [expr {$celsius < 0 ? "M[expr {-$celsius}]" : $celsius}]
        lappend names [list DVBE_$tag dvbe_[string tolower $tag]_mv 1e3]
    }
    lappend names {CAP_SAMPLE cap_sample_ff 1e15} {CAP_FEEDBACK cap_feedback_ff 1e15}
    foreach kind {INPUT COUPLING} {
        foreach end {COLD ROOM HOT} {
            set name CAP_${kind}_$end
            lappend names [list $name [string tolower $name]_ff 1e15]
        }
    }
    foreach end {COLD ROOM HOT} {
        lappend names [list OTA_GAIN_$end ota_gain_[string tolower $end] 1]
    }
    foreach phase {AMPLIFY RESET} {
        set lower [string tolower $phase]
        lappend names [list SLEW_$phase slew_${lower}_v_per_us 1e-6] \
            [list TAU_$phase tau_${lower}_ns 1e9] [list DELAY_$phase delay_${lower}_ns 1e9]
    }
    foreach kind {OFFSET INJECTION} {
        foreach end {COLD ROOM HOT} {
            foreach code {LOW MID HIGH} {
                set name ${kind}_${end}_$code
                lappend names [list $name [string tolower $name]_uv 1e6]
            }
        }
    }
    lappend names {THRESHOLD_STRAIGHT threshold_straight_uv 1e6} \
        {THRESHOLD_SWAPPED threshold_swapped_uv 1e6} {DECISION_NOISE decision_noise_uv 1e6}
    return $names
}

# lines that start with a word, split into numbers
proc model_params::tagged {text tag count} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        if {[llength $words] != $count + 1} {
            return -code error "garbled $tag line: \"[string trim $line]\""
        }
        set values {}
        foreach word [lrange $words 1 end] {
            lappend values [figures::number $word "$tag value"]
        }
        lappend found $values
    }
    return $found
}


# exactly one entry for each key, or an error that names the first one missing
proc model_params::keyed {entries keys what} {
    set table [dict create]
    foreach entry $entries {
        set key [lrange $entry 0 end-1]
        if {[dict exists $table $key]} {
            return -code error "$what [join $key " "] printed twice"
        }
        dict set table $key [lindex $entry end]
    }
    foreach key $keys {
        if {![dict exists $table $key]} {
            return -code error "no $what at [join $key " "]"
        }
    }
    return $table
}

proc model_params::same_temperature {a b} {
    expr {abs($a - $b) < 0.01}
}

# dVBE table in volts, from "dvbe CELSIUS UV" lines
proc model_params::dvbe_table {text} {
    variable table_temps
    set entries [tagged $text dvbe 2]
    set values {}
    foreach celsius $table_temps {
        set found {}
        foreach entry $entries {
            if {[same_temperature [lindex $entry 0] $celsius]} {
                if {$found ne {}} {
                    return -code error "dvbe at $celsius C printed twice"
                }
                set found [lindex $entry 1]
            }
        }
        if {$found eq {}} {
            return -code error "no dvbe at $celsius C"
        }
        if {$found <= 0} {
            return -code error "dvbe at $celsius C is not positive: $found uV"
        }
        lappend values [expr {1e-6 * $found}]
    }
    return $values
}

# capacitances in farads and the OTA's DC gain at each end temperature
# The coupling is the charge that out itself draws from the summing node through the OTA, and
# it adds to Cf in the loop.
proc model_params::amplifier_dc {text} {
    variable end_temps
    set result [dict create]

    set array [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*capacitor\s+(sample|feedback|array_node)\s+(\S+)\s*$} $line -> which value]} {
            dict set array $which [expr {1e-15 * [figures::number $value "capacitor $which"]}]
        }
    }
    foreach which {sample feedback array_node} {
        if {![dict exists $array $which]} {
            return -code error "capacitor $which is missing"
        }
    }
    set sample [dict get $array sample]
    set feedback [dict get $array feedback]
    set stray [expr {[dict get $array array_node] - $sample - $feedback}]
    if {$sample <= 0 || $feedback <= 0 || $stray < 0} {
        return -code error "capacitor array out of order: Cs $sample, Cf $feedback, stray $stray"
    }
    dict set result CAP_SAMPLE $sample
    dict set result CAP_FEEDBACK $feedback

    set per_temperature {input {} coupling {}}
    foreach line [split $text \n] {
        if {[regexp {^\s*capacitor\s+(input|coupling)\s} $line -> kind]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 4} {
                return -code error "garbled capacitor $kind line: \"[string trim $line]\""
            }
            dict lappend per_temperature $kind [list [figures::number [lindex $words 2] "$kind temperature"] \
                [figures::number [lindex $words 3] "$kind capacitance"]]
        }
    }
    set points [tagged $text ota 4]
    set swings [tagged $text swing 2]
    foreach celsius $end_temps end {COLD ROOM HOT} {
        foreach kind {input coupling} {
            set found {}
            foreach entry [dict get $per_temperature $kind] {
                if {[same_temperature [lindex $entry 0] $celsius]} {
                    lappend found [lindex $entry 1]
                }
            }
            if {[llength $found] != 1} {
                return -code error "expected one $kind capacitance at $celsius C, found [llength $found]"
            }
            set capacitance($kind) [expr {1e-15 * [lindex $found 0]}]
        }
        dict set result CAP_INPUT_$end [expr {$capacitance(input) + $stray}]
        dict set result CAP_COUPLING_$end $capacitance(coupling)

        set swing {}
        foreach entry $swings {
            if {[same_temperature [lindex $entry 0] $celsius]} {
                lappend swing [lindex $entry 1]
            }
        }
        if {[llength $swing] != 1} {
            return -code error "expected one PTAT swing at $celsius C, found [llength $swing]"
        }
        set sweep {}
        foreach entry $points {
            if {[same_temperature [lindex $entry 0] $celsius]} {
                lappend sweep [lrange $entry 1 3]
            }
        }
        dict set result OTA_GAIN_$end [ota_gain $sweep [lindex $swing 0] $celsius]
    }
    return $result
}

# DC gain from the output at no shift to the output one PTAT swing higher, mV against uV
proc model_params::ota_gain {sweep swing_mv celsius} {
    set base {}
    foreach point $sweep {
        if {abs([lindex $point 0]) < 1e-3} {
            set base $point
        }
    }
    if {$base eq {}} {
        return -code error "no OTA point without shift at $celsius C"
    }
    lassign $base - out_base input_base
    set target [expr {double($out_base) + $swing_mv}]
    set ordered [lsort -real -index 1 $sweep]
    for {set index 1} {$index < [llength $ordered]} {incr index} {
        lassign [lindex $ordered [expr {$index - 1}]] - out_low input_low
        lassign [lindex $ordered $index] - out_high input_high
        if {$out_low <= $target && $target <= $out_high && $out_high > $out_low} {
            set weight [expr {($target - $out_low) / double($out_high - $out_low)}]
            set input [expr {$input_low + $weight * ($input_high - $input_low)}]
            if {$input <= $input_base} {
                return -code error "OTA gain at $celsius C cannot be formed: the input did not rise with out"
            }
            return [expr {1e3 * $swing_mv / double($input - $input_base)}]
        }
    }
    return -code error "the OTA sweep at $celsius C does not reach [format %.4g $target] mV"
}

# OTA offset (end of reset) and the reset switch's charge (amplify less reset) at out, volts
proc model_params::zero_levels {text} {
    variable end_temps
    variable codes
    set keys {}
    foreach celsius $end_temps {
        foreach code $codes {
            lappend keys [list $celsius $code]
        }
    }
    set entries {}
    foreach entry [tagged $text level 4] {
        lassign $entry celsius code reset amplify
        lappend entries [list [expr {round($celsius)}] [expr {round($code)}] [list $reset $amplify]]
    }
    set table [keyed $entries $keys "zero-input level"]
    set result [dict create]
    foreach celsius $end_temps end {COLD ROOM HOT} {
        foreach code $codes tag {LOW MID HIGH} {
            lassign [dict get $table [list $celsius $code]] reset amplify
            dict set result OFFSET_${end}_$tag [expr {1e-6 * $reset}]
            dict set result INJECTION_${end}_$tag [expr {1e-6 * ($amplify - $reset)}]
        }
    }
    if {[dict get $result OFFSET_ROOM_HIGH] <= [dict get $result OFFSET_ROOM_LOW]} {
        return -code error "the zero-input level does not rise with the code at 27 C"
    }
    return $result
}

# wrdata columns: time, out, time, vcm
proc model_params::read_wave {path} {
    if {![file exists $path]} {
        return -code error "no waveform at $path"
    }
    set times {}
    set levels {}
    foreach line [split [command_deck::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 4} {
            return -code error "garbled waveform line: \"[string trim $line]\""
        }
        lappend times [figures::number [lindex $words 0] "waveform time"]
        lappend levels [expr {[figures::number [lindex $words 1] "waveform out"]
            - [figures::number [lindex $words 3] "waveform vcm"]}]
    }
    if {[llength $times] < 100} {
        return -code error "waveform at $path has [llength $times] points"
    }
    return [list $times $levels]
}

# level at a time, linear between samples
proc model_params::level_at {times levels when} {
    set count [llength $times]
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        return -code error "no waveform at [format %.4g $when] s"
    }
    for {set index 1} {$index < $count} {incr index} {
        set later [lindex $times $index]
        if {$later >= $when} {
            set earlier [lindex $times [expr {$index - 1}]]
            set weight [expr {$later > $earlier ? ($when - $earlier) / double($later - $earlier) : 1.0}]
            set first [lindex $levels [expr {$index - 1}]]
            return [expr {$first + $weight * ([lindex $levels $index] - $first)}]
        }
    }
    return [lindex $levels end]
}

# Slew rate, time constant and delay of one phase edge, in V/s, s and s. The rate is the
# steepest 4 ns slope, and the time constant comes from a straight-line fit of the log of the
# error while it falls from 20% to 1% of the step. The delay places the model's slew and
# exponential so that its tail lies on that fitted line.
proc model_params::fit_settling {times levels edge length} {
    set start [level_at $times $levels [expr {$edge - 2e-9}]]
    set final [level_at $times $levels [expr {$edge + $length - 2e-9}]]
    set step [expr {$final - $start}]
    set size [expr {abs($step)}]
    if {$size < 10e-3} {
        return -code error "no step at [format %.4g $edge] s: [format %.3g $size] V"
    }
    set sign [expr {$step > 0 ? 1.0 : -1.0}]

    set inside {}
    foreach time $times level $levels {
        if {$time >= $edge && $time <= $edge + $length - 2e-9} {
            lappend inside [list $time $level]
        }
    }

    # steepest slope
    set slew 0.0
    for {set index 4} {$index < [llength $inside]} {incr index} {
        lassign [lindex $inside [expr {$index - 4}]] t0 v0
        lassign [lindex $inside $index] t1 v1
        set slew [expr {max($slew, $sign * ($v1 - $v0) / ($t1 - $t0))}]
    }
    if {$slew <= 0} {
        return -code error "out does not move towards its final level after [format %.4g $edge] s"
    }

    # log-linear tail, from the first fall under 20% to the first under 1%
    set xs {}
    set ys {}
    set open 0
    foreach point $inside {
        lassign $point time level
        set error [expr {$sign * ($final - $level)}]
        if {!$open && $error <= 0.2 * $size} {
            set open 1
        }
        if {$open} {
            if {$error <= 0.01 * $size} {
                break
            }
            lappend xs $time
            lappend ys [expr {log($error)}]
        }
    }
    set count [llength $xs]
    if {$count < 5} {
        return -code error "too few points ($count) in the settling tail after [format %.4g $edge] s"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        return -code error "the settling error does not fall after [format %.4g $edge] s"
    }
    set tau [expr {-1.0 / $slope}]

    # tail: ln(error) = mean_y - (t - mean_x)/tau
    if {$size > $slew * $tau} {
        set linear [expr {($size - $slew * $tau) / $slew}]
        set begin [expr {$mean_x + $tau * ($mean_y - log($slew * $tau)) - $linear}]
    } else {
        set begin [expr {$mean_x + $tau * ($mean_y - log($size))}]
    }
    return [dict create slew $slew tau $tau delay [expr {$begin - $edge}]]
}

# the settle_wave run: third reset edge at 2.011 us, third amplify edge at 2.511 us
proc model_params::settling {path} {
    lassign [read_wave $path] times levels
    set result [dict create]
    foreach phase {AMPLIFY RESET} edge {2.511e-6 2.011e-6} {
        set fit [fit_settling $times $levels $edge 490e-9]
        dict set result SLEW_$phase [dict get $fit slew]
        dict set result TAU_$phase [dict get $fit tau]
        dict set result DELAY_$phase [dict get $fit delay]
    }
    return $result
}

# thresholds of out against vcm in each swap state, and one decision's noise at the input
proc model_params::comparator {text} {
    dict create THRESHOLD_STRAIGHT [expr {1e-3 * [model_figures::printed $text offset_mv]}] \
        THRESHOLD_SWAPPED [expr {1e-3 * [model_figures::printed $text offset_swap_mv]}]
}

proc model_params::decision {text} {
    set noise [model_figures::printed $text decision_uv]
    if {$noise <= 0} {
        return -code error "decision noise is not positive: $noise uV"
    }
    dict create DECISION_NOISE [expr {1e-6 * $noise}]
}

# the runs' parts into one table, rounded to the six digits that the simulator repeats
proc model_params::assemble {dvbe parts} {
    set values [dict create]
    foreach value $dvbe spec [lrange [names] 0 11] {
        dict set values [lindex $spec 0] $value
    }
    foreach part $parts {
        set values [dict merge $values $part]
    }
    set table {}
    foreach spec [names] {
        lassign $spec name figure scale
        if {![dict exists $values $name]} {
            return -code error "$name was not extracted"
        }
        lappend table $name [format %.6g [dict get $values $name]]
    }
    return $table
}

proc model_params::svh_text {table corner} {
    set lines [list "// Generated by model/params.tcl (make model-params) for corner $corner, not to be edited" \
        "localparam string PARAM_CORNER = \"$corner\";"]
    foreach {name value} $table {
        if {![string match {*[.eE]*} $value]} {
            append value .0
        }
        lappend lines "localparam real $name = $value;"
    }
    return [join $lines \n]
}

proc model_params::figure_lines {table} {
    set lines {}
    foreach spec [names] {
        lassign $spec name figure scale
        lappend lines "$figure = [format %.6g [expr {[dict get $table $name] * $scale}]]"
    }
    return $lines
}

# one deck through the sign-off header and netlist; a listed block's own schematic is not included
proc model_params::run_deck {bench path} {
    set dir [command_deck::setup $bench]
    set netlist [command_deck::read_file $::env(SIGNOFF_NETLIST)]
    set kept {}
    foreach line [split [command_deck::read_file $path] \n] {
        if {[regexp {^\s*\.include\s+\$ROOT/circuit/([a-z0-9_]+)\.spice\s*$} $line -> cell]
            && [regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} {
            continue
        }
        lappend kept $line
    }
    set decks [file join $dir decks]
    file mkdir $decks
    set name [file tail $path]
    command_deck::write_file [file join $decks $name] [join $kept \n]
    set text [command_deck::run $bench $name $decks]
    file copy -force [file join $dir run.log] [file join $dir [file rootname $name].log]
    return $text
}

# every block run at the bench's corner; returns the rounded table
proc model_params::extract {bench} {
    variable here
    variable root
    set dir [command_deck::setup $bench]
    set dvbe [dvbe_table [run_deck $bench [file join $here decks pnp_table.sp]]]
    set dc [amplifier_dc [run_deck $bench [file join $here decks amplifier_dc.sp]]]
    set levels [zero_levels [run_deck $bench [file join $here decks amplifier_tran.sp]]]
    set settle [settling [file join $dir settle_wave.txt]]
    set threshold [comparator [run_deck $bench [file join $root benches comparator.sp]]]
    set noise [decision [run_deck $bench [file join $root benches decision_sum.sp]]]
    assemble $dvbe [list $dc $levels $settle $threshold $noise]
}
