# Known-answer tests of the measurement lines that the bench decks include from benches/measure
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases measure]
source [file join $root benches lib calibration_figures.tcl]

# logs and generated decks
if {[info exists env(MEASURE_OUT)]} {
    set out_dir [file normalize $env(MEASURE_OUT)]
} else {
    set out_dir [file join $root build test-measures]
}
file mkdir $out_dir

# Runs one deck and returns its log. A deck that quits with an error code still returns its
# log, since the failure cases end that way. Only they may hold a failed measure.
proc simulate {deck {failed_measures 0}} {
    set name [file rootname [file tail $deck]]
    set log [file join $::out_dir $name.log]
    catch {exec ngspice -b $deck > $log 2>@1}
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {$failed_measures && [regexp {^Error: measure\s} $line]} {
            continue
        }
        if {[regexp {^\s*(Error|Warning)} $line]} {
            return -code error "$name: ngspice printed \"[string trim $line]\""
        }
    }
    return $text
}

# the failure messages, "bench: words"
proc messages {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^[a-z_]+: [a-z]} $line]} {
            lappend found $line
        }
    }
    return $found
}

# the "name = value" lines that the include files echo; meas lines pad the equals sign
proc echoed {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                return -code error "$name printed twice"
            }
            dict set figures $name [figures::number $value $name]
        }
    }
    return $figures
}

# Runs a deck of this folder and checks every echoed figure against its known answer, within
# a relative tolerance, and its failure messages. A figure missing, left over or off gives an
# error that names it.
proc known {deck expected {tolerance 1e-3} {failures {}}} {
    set text [simulate [file join $::cases $deck]]
    set figures [echoed $text]
    set wrong {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend wrong "$name missing"
            continue
        }
        set got [dict get $figures $name]
        if {abs($got - $value) > $tolerance * abs($value)} {
            lappend wrong "$name = $got, expected $value"
        }
    }
    dict for {name value} $figures {
        if {![dict exists $expected $name]} {
            lappend wrong "$name = $value not expected"
        }
    }
    if {[messages $text] ne $failures} {
        lappend wrong "messages [messages $text], expected $failures"
    }
    if {[llength $wrong]} {
        return -code error [join $wrong "; "]
    }
    return ok
}

# a deck that must print its failure messages and no figure; returns the messages
proc refused {deck} {
    set text [simulate [file join $::cases $deck] 1]
    set figures [echoed $text]
    if {[dict size $figures]} {
        return -code error "figures printed: [dict keys $figures]"
    }
    return [messages $text]
}

# settling: 100 exp(-9) % at 450 ns for tau = 50 ns, 100 exp(-7.5) % for 60 ns
test settle-rise {rising step, tau = 50 ns} -body {
    known settle_rise.sp {step_mv 500 error_pct 0.0123410}
} -result ok

test settle-fall {falling step, tau = 60 ns} -body {
    known settle_fall.sp {step_mv -400 error_pct 0.0553084}
} -result ok

test settle-flat {no output step} -body {
    refused settle_flat.sp
} -result {{settle: no output step}}

# gain: offsets cancel, and the sign follows the input step
test gain-up {4.9 for a 20 mV step up} -body {
    known gain_up.sp {gain 4.9}
} -result ok

test gain-down {5.1 for a 30 mV step down} -body {
    known gain_down.sp {gain 5.1}
} -result ok

test gain-flat {no input step} -body {
    refused gain_flat.sp
} -result {{gain: input step missing}}

# Loop gain 1000/(1 + jf/10 kHz) exp(-j 2 pi f tau) crosses 1 at 9.999995 MHz, with a margin of
# 90.0573 - 360 f tau degrees; 200/(...) crosses at 1.999975 MHz with 90.2865 - 360 f tau.
test loop-margins {worst phase second at code 0 and first at code 128, worst code in the middle} -body {
    known loop_margins.sp {
        pm_code0_deg 61.2573 pm_code128_deg 54.0573 pm_code255_deg 75.6573 phase_margin_deg 54.0573
        pm_phi1_deg 54.0573 ugf_phi1_mhz 9.999995 loop_gain_phi1 995.037
        pm_phi2_deg 83.0866 ugf_phi2_mhz 1.999975 loop_gain_phi2 199.007
    }
} -result ok

test loop-no-crossing {a loop gain under 1 everywhere} -body {
    refused loop_no_crossing.sp
} -result {{loop: no unity-gain crossing}}

# noise: 4kTR at 27 C over 100 Hz to 10 MHz, divided by the gain of 5; with a pole at 1 MHz,
# 4kTR fc (atan(10) - atan(1e-4))
test noise-white {10 kohm, white} -body {
    known noise_white.sp {input_uv 8.14270}
} -result ok

test noise-lowpass {10 kohm with a pole at 1 MHz} -body {
    known noise_lowpass.sp {input_uv 3.12307}
} -result ok

test noise-silent {a noiseless output} -body {
    refused noise_silent.sp
} -result {{noise: no output noise}}

# trim: steps of 0.1 mV with three steps changed, whose changes add up to zero
test trim-worst-first {the worst step comes first} -body {
    known trim_worst_first.sp {up_mv 12.62 down_mv 12.88 span_mv 12.62 dnl_lsb 0.8 span_cold_mv 10.5}
} -result ok

test trim-worst-last {the worst step comes last, and the lower half is the shorter} -body {
    known trim_worst_last.sp {up_mv 12.77 down_mv 12.73 span_mv 12.73 dnl_lsb 0.7 span_hot_mv 9}
} -result ok

test trim-out-of-range {a flat sweep and an end over 0.8 V} -body {
    refused trim_out_of_range.sp
} -result {{trim: output out of range at the corner's temperature} {trim: output out of range at -40 C}}

# bias start-up: enable at 1.001 us, the reference last enters its 1% band at 5.5 us after
# leaving it at 4.6 us, the DAC at 3.8 us
test bias-start-core-later {the core settles last, at 6.75 us} -body {
    known bias_start_core_later.sp {
        startup_us 5.749 ibias_ua 10 core_ua 5 tail_ua 80 gm1_us 700 dac_ua 8 dac_start_us 2.799
    }
} -result ok

test bias-start-reference-later {the reference settles last} -body {
    known bias_start_reference_later.sp {
        startup_us 4.499 ibias_ua 10 core_ua 5 tail_ua 80 gm1_us 700 dac_ua 8 dac_start_us 2.799
    }
} -result ok

test bias-start-dead {no reference or DAC current} -body {
    refused bias_start_dead.sp
} -result {{bias_start: no start-up seen} {bias_start: currents out of range}}

# Calibration: a synthetic run of 38 periods, written out here because every waveform is a
# long PWL. Each amplify phase p ends at p us, and its levels hold from p - 0.6 us to p + 0.4 us.
namespace eval synthetic {
    variable run_us 38
    variable ready_at 25.031e-6
    variable vdd 1.8
}

proc synthetic::range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# code, e1 on in both phases, output in uV from vcm, for each period from 2 to 37
proc synthetic::phases {} {
    set search {64 96 112 104 100 98 99 100 101 100 100 100 100 100 100 100 100 100 100 100}
    set table {}
    foreach p {2 3 4} {
        lappend table $p [list 128 1 [expr {$p == 4 ? -2500 : -2400}]]
    }
    foreach p [range 5 24] code $search {
        lappend table $p [list $code 1 [expr {1000 - 10 * $p}]]
    }
    lappend table 25 {100 1 150}
    # forced codes 96 to 104, crossing vcm at 100.25
    foreach p [range 26 34] {
        set code [expr {$p + 70}]
        lappend table $p [list $code 1 [expr {60 * ($code - 100.25)}]]
    }
    foreach p {35 36 37} {
        lappend table $p {100 0 268750}
    }
    return $table
}

# kick up and down in uV after the strobe that follows period p; 4 and 25 lie outside the searches
proc synthetic::kick {p} {
    switch -- $p {
        4 {return {500 -500}}
        13 {return {40 -3}}
        20 {return {6 -80}}
        25 {return {900 -900}}
        default {return {12 -5}}
    }
}

proc synthetic::pwl {points} {
    set lines {}
    foreach {t value} $points {
        lappend lines [format "+ %.6gn %.6g" [expr {$t * 1e9}] $value]
    }
    return "pwl(\n[join $lines \n])"
}

# a level for each period, stepped 0.4 us after its end
proc synthetic::stepped {table index scale offset} {
    set first [lindex [dict get $table 2] $index]
    set points [list 0 [expr {$offset + $scale * $first}]]
    dict for {p row} $table {
        if {![dict exists $table [expr {$p + 1}]]} {
            break
        }
        set next [lindex [dict get $table [expr {$p + 1}]] $index]
        lappend points [expr {$p * 1e-6 + 400e-9}] [expr {$offset + $scale * [lindex $row $index]}]
        lappend points [expr {$p * 1e-6 + 401e-9}] [expr {$offset + $scale * $next}]
    }
    return $points
}

proc synthetic::deck {path ready} {
    variable run_us
    variable ready_at
    variable vdd
    set table [phases]

    # out, with a kick 1.7 ns after each period's end while ready is low
    set points [list 0 [expr {0.45 + 1e-6 * [lindex [dict get $table 2] 2]}]]
    dict for {p row} $table {
        set level [expr {0.45 + 1e-6 * [lindex $row 2]}]
        if {$p * 1e-6 < $ready_at} {
            lassign [kick $p] up down
            set t [expr {$p * 1e-6 + 1.7e-9}]
            lappend points $t $level [expr {$t + 1e-9}] [expr {$level + 1e-6 * $up}] \
                [expr {$t + 2e-9}] [expr {$level + 1e-6 * $down}] [expr {$t + 3e-9}] $level
        }
        if {[dict exists $table [expr {$p + 1}]]} {
            set next [expr {0.45 + 1e-6 * [lindex [dict get $table [expr {$p + 1}]] 2]}]
            lappend points [expr {$p * 1e-6 + 400e-9}] $level [expr {$p * 1e-6 + 401e-9}] $next
        }
    }
    set out [pwl $points]

    set strobe {0 0}
    dict for {p row} $table {
        if {$p * 1e-6 < $ready_at} {
            set t [expr {$p * 1e-6 + 1e-9}]
            lappend strobe $t 0 [expr {$t + 1.4e-9}] $vdd [expr {$t + 4e-9}] $vdd [expr {$t + 5e-9}] 0
        }
    }

    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set points [stepped [dict map {p row} $table {lreplace $row 0 0 [expr {([lindex $row 0] >> $bit) & 1}]}] 0 $vdd 0]
        lappend bits "vt$bit t$bit 0 [pwl $points]"
    }
    set cal [pwl [stepped $table 1 $vdd 0]]
    if {$ready} {
        set ready_wave [format "pwl(0 0 %.6gn 0 %.6gn %g)" [expr {$ready_at * 1e9 - 1}] [expr {$ready_at * 1e9 + 1}] $vdd]
    } else {
        set ready_wave 0
    }

    set handle [open $path w]
    puts $handle "Calibration measure: synthetic run, ready [expr {$ready ? {at 25.031 us} : {never}}]
.option num_threads=1
.param vdd=$vdd
.csparam vhalf={vdd/2}
.csparam run_us=$run_us

.subckt synthetic_dut ref
vcal cal ref $cal
vstrobe strobe ref [pwl $strobe]
ve1 e1 ref 0.7
ve8 e8 ref 0.646
.ends
xdut 0 synthetic_dut

vout out 0 $out
vvcm vcm 0 0.45
vready ready 0 $ready_wave
[join $bits \n]

.tran 10n ${run_us}u
.control
let tstop = run_us*1u
stop when v(ready) > \$&vhalf
run
delete all
.include [file join $::root benches measure calibration_readback.inc]
resume
.include [file join $::root benches measure calibration_phases.inc]
.endc
.end"
    close $handle
}

# every sample line of the synthetic run, as the phases include prints it
proc synthetic::expected_samples {} {
    variable ready_at
    set lines {}
    dict for {p row} [phases] {
        lassign $row code zero out_uv
        lappend lines [list [expr {$p * 1e-6 - 2e-9}] $code $zero [expr {$p * 1e-6 > $ready_at}] $out_uv]
    }
    return $lines
}

proc synthetic::run {ready {failed_measures 0}} {
    set deck [file join $::out_dir calibration_synthetic_[expr {$ready ? "ready" : "never"}].sp]
    deck $deck $ready
    return [simulate $deck $failed_measures]
}

test calibration-samples {every amplify phase's code, flags and level, 2 ns before its end} -body {
    set samples [dict get [calibration::parse_log [synthetic::run 1]] samples]
    set wrong {}
    foreach got $samples want [synthetic::expected_samples] {
        lassign $got t code zero ready out_uv
        lassign $want t_want code_want zero_want ready_want out_want
        if {abs($t - $t_want) > 1e-12 || $code != $code_want || $zero != $zero_want
            || $ready != $ready_want || abs($out_uv - $out_want) > 0.5} {
            lappend wrong "got {$got}, expected {$want}"
        }
    }
    join $wrong \n
} -result {}

test calibration-readback {ready time and read-back code at the stop} -body {
    set run [calibration::parse_log [synthetic::run 1]]
    list [expr {abs([dict get $run ready_s] - 25.031e-6) < 2e-9}] [dict get $run readback_code] \
        [format %.1f [dict get $run dvbe_uv]]
} -result {1 100 54000.0}

test calibration-kicks {the step of out over each strobe before ready, by sign} -body {
    set kicks [dict get [calibration::parse_log [synthetic::run 1]] kicks]
    lmap kick $kicks {
        lassign $kick t up down
        list [expr {round(($t - 1.7e-9) * 1e6)}] [format %.1f $up] [format %.1f $down]
    }
} -result [lmap p [synthetic::range 2 25] {list $p {*}[lmap value [synthetic::kick $p] {format %.1f $value}]}]

test calibration-crossing {the deck's lines through the calibration figures} -body {
    set figures [calibration::figures [calibration::parse_log [synthetic::run 1]]]
    lmap name {offset_uv offset_untrimmed_uv crossing_code code_error_lsb kick_uv gain code} {
        format %.4f [dict get $figures $name]
    }
} -result {30.1564 502.6061 100.2500 0.2500 80.0000 4.9741 100.0000}

test calibration-never-ready {ready never rises} -body {
    set text [synthetic::run 0 1]
    list [regexp -all -line {^(sample|kick|ready_s|readback_code|dvbe_uv)\M} $text] \
        [regexp -all -line {^calibration: ready never rose$} $text]
} -result {0 1}

# Channel: PTAT level 1.007 times 5 kT/q ln 8 at 85 C (320.889 mV), enable at 1.001 us, ready
# at 27.031 us, so the first amplify phase after ready ends at 28.001 us
set channel_figures {
    ptat_mv 323.135 ptat_error_pct 0.7 supply_ua 250 drift_uv 5 zero_level_mv -0.0155 code 122
}
set not_calibrated {{channel: out is not the calibrated PTAT level at the first amplify phase after ready}}

test channel-calibrated {every figure, with the start-up time} -body {
    known channel_calibrated.sp [dict merge $channel_figures {startup_us 27}]
} -result ok

test channel-first-low {the first phase 5% under the PTAT level gives no start-up time} -body {
    known channel_first_low.sp $channel_figures 1e-3 $not_calibrated
} -result ok

test channel-first-apart {the first phase 150 uV from the second gives no start-up time} -body {
    known channel_first_apart.sp $channel_figures 1e-3 $not_calibrated
} -result ok

test channel-never-ready {ready never rises} -body {
    refused channel_never_ready.sp
} -result {{channel: ready never rose}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
