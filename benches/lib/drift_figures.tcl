# Drift figures from the lines that benches/drift.sp prints

source [file join [file dirname [info script]] number.tcl]

namespace eval drift {
    variable celsius {-40 125}
    variable supplies {1.62 1.98}
}

# worst held offset over the four ends, each end checked for its temperature and supply
proc drift::figures {text} {
    variable celsius
    variable supplies
    set run [dict create]
    set ends {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(code|gain|offset_cal_uv|return_uv|calibration_uv)\s*=\s*(\S+)$} $line -> name value]} {
            dict set run $name [figures::number $value $name]
        } elseif {[regexp {^end(\s|$)} $line]} {
            if {[llength $line] != 5} {
                return -code error "garbled end line: \"$line\""
            }
            lassign $line - temp supply vbe offset
            foreach {value what} [list $temp temperature $supply supply $vbe vbe $offset offset] {
                figures::number $value "end $what"
            }
            lappend ends [list $temp $supply $offset]
        }
    }
    foreach name {code gain offset_cal_uv return_uv calibration_uv} {
        if {![dict exists $run $name]} {
            return -code error "$name is missing"
        }
    }
    set moved [expr {abs([dict get $run return_uv] - [dict get $run calibration_uv])}]
    if {$moved > 25.0} {
        return -code error "the calibration point moved by [format %.3g $moved] uV at the output after the ends"
    }
    dict unset run return_uv
    dict unset run calibration_uv
    set names {}
    foreach t $celsius {
        foreach v $supplies {
            set found {}
            foreach entry $ends {
                lassign $entry temp supply offset
                if {abs($temp - $t) < 0.5 && abs($supply - $v) < 0.005} {
                    set found $offset
                }
            }
            if {$found eq {}} {
                return -code error "no end at $t C and $v V"
            }
            set name [format "offset_%s_%s_uv" [expr {$t < 0 ? "cold" : "hot"}] [expr {$v < 1.8 ? "low" : "high"}]]
            dict set run $name $found
            lappend names $name
        }
    }
    set worst 0.0
    foreach name $names {
        set worst [expr {max($worst, abs([dict get $run $name]))}]
    }
    dict set run offset_uv $worst
    return $run
}
