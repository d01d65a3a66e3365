# Calibration figures from the per-period lines that benches/calibration.sp prints

source [file join [file dirname [info script]] number.tcl]

namespace eval calibration {
    variable period 1e-6
    variable sample_lead 2e-9
    variable mid_code 128
    # two 8-bit searches and four fine decisions
    variable decisions 20
}

proc calibration::parse_log {text} {
    set run [dict create samples {} kicks {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(ready_s|readback_code|dvbe_uv)\s*=\s*(\S+)$} $line -> name value]} {
            dict set run $name [figures::number $value $name]
        } elseif {[regexp {^sample(\s|$)} $line]} {
            if {[llength $line] != 6} {
                return -code error "garbled sample line: \"$line\""
            }
            lassign $line - t code zero ready out_uv
            foreach {value what} [list $t time $code code $zero zero $ready ready $out_uv out_uv] {
                figures::number $value "sample $what"
            }
            dict lappend run samples [list $t [expr {int($code)}] [expr {int($zero)}] [expr {int($ready)}] $out_uv]
        } elseif {[regexp {^kick(\s|$)} $line]} {
            if {[llength $line] != 4} {
                return -code error "garbled kick line: \"$line\""
            }
            lassign $line - t up down
            foreach {value what} [list $t time $up up $down down] {
                figures::number $value "kick $what"
            }
            dict lappend run kicks [list $t $up $down]
        }
    }
    foreach name {ready_s readback_code dvbe_uv} {
        if {![dict exists $run $name]} {
            return -code error "$name is missing"
        }
    }
    if {[llength [dict get $run samples]] == 0} {
        return -code error "no sample lines"
    }
    return $run
}

# the amplify phase that ends at the given period boundary
proc calibration::sample_at {run boundary} {
    variable period
    variable sample_lead
    set t [expr {$boundary * $period - $sample_lead}]
    foreach sample [dict get $run samples] {
        if {abs([lindex $sample 0] - $t) < 0.1 * $period} {
            return $sample
        }
    }
    return -code error "no sample at [format %.3g $t] s"
}

# code at which the zero-input output crosses vcm, by linear interpolation between forced codes
proc calibration::crossing {forced readback} {
    set points [lsort -integer -index 0 -unique $forced]
    if {[llength $points] < 2} {
        return -code error "fewer than two forced codes"
    }
    set best {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a code_a out_a
        lassign $b code_b out_b
        if {$out_a == 0.0} {
            set x $code_a
        } elseif {$out_a * $out_b < 0.0 || $out_b == 0.0} {
            set x [expr {$code_a + (0.0 - $out_a) * ($code_b - $code_a) / ($out_b - $out_a)}]
        } else {
            continue
        }
        if {$best eq {} || abs($x - $readback) < abs($best - $readback)} {
            set best $x
        }
    }
    if {$best eq {}} {
        return -code error "the output does not cross vcm between codes [lindex $points 0 0] and [lindex $points end 0]"
    }
    return $best
}

# With require_crossing 0 a sweep that never crosses vcm leaves the crossing figures out,
# which a noisy calibration far from its crossing needs. sweep gives the forced codes'
# steps from the read-back code, as the deck's sweep_low and sweep_high.
proc calibration::figures {run {require_crossing 1} {sweep {-4 4}}} {
    variable period
    variable mid_code
    variable decisions

    set readback [expr {int([dict get $run readback_code])}]
    set ready_period [expr {int(floor([dict get $run ready_s] / $period + 1e-6))}]

    # verify cycle, just before ready
    lassign [sample_at $run $ready_period] - code zero ready out_uv
    if {!$zero || $ready || $code != $readback} {
        return -code error "verify cycle has code $code, zero input $zero, ready $ready; read back $readback"
    }
    set verify_uv $out_uv

    # last settle cycle, before the first search
    set settle_end [expr {$ready_period - $decisions - 1}]
    lassign [sample_at $run $settle_end] - code zero ready out_uv
    if {!$zero || $ready || $code != $mid_code} {
        return -code error "last settle cycle has code $code, zero input $zero, ready $ready"
    }
    set settle_uv $out_uv

    # forced sweep: zero input after ready
    set forced_points {}
    foreach sample [dict get $run samples] {
        lassign $sample t code zero ready out_uv
        if {$zero && $ready} {
            lappend forced_points [list $code $out_uv]
        }
    }
    lassign $sweep sweep_low sweep_high
    set wanted {}
    for {set step $sweep_low} {$step <= $sweep_high} {incr step} {
        lappend wanted [expr {min(255, max(0, $readback + $step))}]
    }
    set swept [lsort -integer -unique [lmap point $forced_points {lindex $point 0}]]
    if {$swept ne [lsort -integer -unique $wanted]} {
        return -code error "forced codes $swept, expected $wanted"
    }
    if {[catch {crossing $forced_points $readback} cross]} {
        if {$require_crossing} {
            return -code error $cross
        }
        set cross {}
    }
    set swept_uv {}
    foreach point $forced_points {
        if {[lindex $point 0] == $readback} {
            set swept_uv [lindex $point 1]
        }
    }

    # gain from the last amplify phase, released, against dVBE at the same moment
    set ptat {}
    foreach sample [dict get $run samples] {
        lassign $sample t code zero ready out_uv
        if {!$zero && $ready && ($ptat eq {} || $t > [lindex $ptat 0])} {
            set ptat $sample
        }
    }
    if {$ptat eq {}} {
        return -code error "no amplify phase with the input released"
    }
    set gain [expr {(double([lindex $ptat 4]) - $verify_uv) / double([dict get $run dvbe_uv])}]
    if {$gain < 4.0 || $gain > 6.0} {
        return -code error "measured gain [format %.4g $gain] is not near 5"
    }

    # strobes of the searches and the fine phase
    set from [expr {($ready_period - $decisions) * $period - 10e-9}]
    set to [expr {($ready_period - 1) * $period + 20e-9}]
    set kick {}
    set count 0
    foreach entry [dict get $run kicks] {
        lassign $entry t up down
        if {$t < $from || $t > $to} {
            continue
        }
        incr count
        foreach value [list $up $down] {
            if {$kick eq {} || abs($value) > $kick} {
                set kick [expr {abs($value)}]
            }
        }
    }
    if {$count != $decisions} {
        return -code error "$count strobes in the searches, expected $decisions"
    }

    set figures [dict create \
        offset_uv [expr {abs(double($verify_uv)) / $gain}] \
        offset_signed_uv [expr {$verify_uv / $gain}] \
        offset_untrimmed_uv [expr {abs(double($settle_uv)) / $gain}] \
        offset_swept_signed_uv [expr {$swept_uv / $gain}] \
        offset_untrimmed_signed_uv [expr {$settle_uv / $gain}] \
        gain $gain \
        code [expr {$readback}] \
        kick_uv $kick]
    if {$cross ne {}} {
        dict set figures crossing_code $cross
        dict set figures code_error_lsb [expr {abs($cross - $readback)}]
    }
    return $figures
}
