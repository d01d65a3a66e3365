# Model bench figures, the model against transistors and the temperature error after a one-point trim

source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib number.tcl]

namespace eval model_figures {
    variable temps {-40 -25 -10 5 20 35 50 65 80 95 110 125}
    variable trim_celsius 27.0
    variable compared {zero_level_mv ptat_mv settle_mv}
}

# value of a "name = number" line, with an optional prefix word, the last one printed
proc model_figures::printed {text name {prefix {}}} {
    set value {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*${prefix}\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> word]} {
            set value $word
        }
    }
    if {$value eq {}} {
        return -code error "$name is missing"
    }
    return [figures::number $value $name]
}

# largest magnitude, keeping its sign
proc model_figures::worst {values} {
    if {[llength $values] == 0} {
        return -code error "no values to judge"
    }
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# model less transistors for each compared level, in uV
proc model_figures::differences {model channel} {
    variable compared
    set result [dict create]
    foreach name $compared {
        set difference [expr {1e3 * ([printed $model $name channel] - [printed $channel $name])}]
        dict set result [string map {_mv _error_uv} $name] $difference
    }
    dict set result output_error_uv [expr {abs([worst [dict values $result]])}]
    return $result
}

# sweep lines "TAG CELSIUS OUT_MV CODE ...", one a temperature
proc model_figures::sweep {text tag} {
    variable temps
    set points [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        if {[llength $words] < 4} {
            return -code error "garbled $tag line: \"[string trim $line]\""
        }
        set celsius [figures::number [lindex $words 1] "$tag temperature"]
        set level [figures::number [lindex $words 2] "$tag level"]
        set key [expr {round($celsius)}]
        if {[dict exists $points $key]} {
            return -code error "$tag at $key C printed twice"
        }
        dict set points $key $level
    }
    foreach celsius $temps {
        if {![dict exists $points $celsius]} {
            return -code error "no $tag level at $celsius C"
        }
    }
    return $points
}

proc model_figures::reference {text} {
    variable trim_celsius
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "reference"} {
            if {[llength $words] < 4 || abs([figures::number [lindex $words 1] "reference temperature"] - $trim_celsius) > 0.01} {
                return -code error "garbled reference line: \"[string trim $line]\""
            }
            lappend found [figures::number [lindex $words 2] "reference level"]
        }
    }
    if {[llength $found] != 1} {
        return -code error "expected one reference level at $trim_celsius C, found [llength $found]"
    }
    set level [lindex $found 0]
    if {$level <= 0} {
        return -code error "reference level is not above vcm: $level mV"
    }
    return $level
}

# reading after a one-point trim: T = (out - vcm) / (out(27 C) - vcm) x 300.15 K - 273.15
proc model_figures::reading {level reference} {
    variable trim_celsius
    expr {double($level) / $reference * ($trim_celsius + 273.15) - 273.15}
}

# error at each temperature of the sweep, in C
proc model_figures::temperature_errors {points reference} {
    variable temps
    set errors [dict create]
    foreach celsius $temps {
        dict set errors $celsius [expr {[reading [dict get $points $celsius] $reference] - $celsius}]
    }
    return $errors
}

# |mean| + 3 sigma over the seeds at each temperature, the worst temperature
proc model_figures::noise_spread {runs clean} {
    variable temps
    set count [llength $runs]
    if {$count < 2} {
        return -code error "noise needs two seeds or more, got $count"
    }
    set spread 0.0
    foreach celsius $temps {
        set values {}
        foreach run $runs {
            lappend values [expr {[dict get $run $celsius] - [dict get $clean $celsius]}]
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($sum / ($count - 1))}]
        set spread [expr {max($spread, abs($mean) + 3.0 * $sigma)}]
    }
    return $spread
}

# every figure of the model bench from the model's runs and the transistor channel's log
proc model_figures::all {model_channel model_sweep noisy channel} {
    set figures [differences $model_channel $channel]
    dict set figures model_code [printed $model_channel code channel]
    dict set figures channel_code [printed $channel code]

    set reference [reference $model_sweep]
    set clean [temperature_errors [sweep $model_sweep calibrated] $reference]
    set frozen [temperature_errors [sweep $model_sweep frozen] $reference]
    dict set figures temp_error_c [expr {abs([worst [dict values $clean]])}]
    dict set figures temp_error_frozen_c [expr {abs([worst [dict values $frozen]])}]

    set runs {}
    foreach text $noisy {
        lappend runs [temperature_errors [sweep $text calibrated] [reference $text]]
    }
    dict set figures temp_noise_3sigma_c [noise_spread $runs $clean]
    return $figures
}
