# Tests of the calibration bench's figures
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib calibration_figures.tcl]

proc read_case {name} {
    set handle [open [file join $::root tests cases calibration $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc figures_of {text} {
    return [calibration::figures [calibration::parse_log $text]]
}

proc rounded {figures names} {
    lmap name $names {format %.4f [dict get $figures $name]}
}

# replaces one line that starts with prefix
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

set names {offset_uv offset_signed_uv offset_untrimmed_uv offset_untrimmed_signed_uv crossing_code code_error_lsb kick_uv gain}
set expected {30.1564 30.1564 502.6061 -502.6061 100.2500 0.2500 80.0000 4.9741}

test known-answer {offsets referred by the measured gain, crossing between forced codes, worst kick} -body {
    rounded [figures_of [read_case known.log]] $names
} -result $expected

test reversed-order {the same figures with every line in reverse order} -body {
    rounded [figures_of [join [lreverse [split [read_case known.log] \n]] \n]] $names
} -result $expected

test kick-sign {the worst kick is taken by magnitude, whichever sign} -body {
    set text [edit_line [read_case known.log] "kick 20.0017e-06" "kick 20.0017e-06 80 -6"]
    set text [edit_line $text "kick 13.0017e-06" "kick 13.0017e-06 3 -40"]
    rounded [figures_of $text] kick_uv
} -result 80.0000

test kick-after-searches {a strobe after the verify cycle is left out} -body {
    set text [edit_line [read_case known.log] "kick 4.0017e-06" "kick 25.0017e-06 900 -900"]
    rounded [figures_of $text] kick_uv
} -result 80.0000

test negative-offset {a negative verify output gives a positive offset and a negative signed one} -body {
    set text [edit_line [read_case known.log] "sample 2.4998e-05" "sample 2.4998e-05 100 1 0 -150"]
    rounded [figures_of $text] {offset_uv offset_signed_uv}
} -result {30.1227 -30.1227}

test crossing-below {the crossing left of the read-back code} -body {
    set text [read_case known.log]
    foreach code {96 97 98 99 100 101 102 103 104} {
        set t [expr {$code - 70}]
        set out [expr {60 * ($code - 98.5)}]
        set text [edit_line $text "sample ${t}.998e-06" "sample ${t}.998e-06 $code 1 1 $out"]
    }
    rounded [figures_of $text] {crossing_code code_error_lsb}
} -result {98.5000 1.5000}

test missing-readback {a log without the read-back code fails} -body {
    figures_of [edit_line [read_case known.log] "readback_code" ""]
} -returnCodes error -result "readback_code is missing"

test garbled-sample {a sample line with a word for the code fails} -body {
    figures_of [edit_line [read_case known.log] "sample 2.4998e-05" "sample 2.4998e-05 abc 1 0 150"]
} -returnCodes error -result {sample code is not a number: "abc"}

test short-sample {a sample line with a field missing fails} -body {
    figures_of [edit_line [read_case known.log] "sample 2.4998e-05" "sample 2.4998e-05 100 1 150"]
} -returnCodes error -result {garbled sample line: "sample 2.4998e-05 100 1 150"}

test no-crossing {forced outputs all above vcm fail} -body {
    set text [read_case known.log]
    foreach code {96 97 98 99 100} {
        set t [expr {$code - 70}]
        set text [edit_line $text "sample ${t}.998e-06" "sample ${t}.998e-06 $code 1 1 20"]
    }
    figures_of $text
} -returnCodes error -result "the output does not cross vcm between codes 96 and 104"

test no-crossing-allowed {a noisy calibration keeps its offsets without a crossing} -body {
    set text [read_case known.log]
    foreach code {96 97 98 99 100} {
        set t [expr {$code - 70}]
        set text [edit_line $text "sample ${t}.998e-06" "sample ${t}.998e-06 $code 1 1 20"]
    }
    set figures [calibration::figures [calibration::parse_log $text] 0]
    list [dict exists $figures crossing_code] [format %.4f [dict get $figures offset_uv]]
} -result {0 30.1564}

test missing-forced-code {a forced sweep with a code left out fails} -body {
    figures_of [edit_line [read_case known.log] "sample 34.998e-06" ""]
} -returnCodes error -result "forced codes 96 97 98 99 100 101 102 103, expected 96 97 98 99 100 101 102 103 104"

# the decision-noise bench forces only the held code after ready
proc held_code_only {text} {
    foreach t {26 27 28 29 31 32 33 34} {
        set text [edit_line $text "sample ${t}.998e-06" ""]
    }
    return $text
}

test held-code-sweep {with the sweep 0 0, the held code alone gives the swept offset} -body {
    set figures [calibration::figures [calibration::parse_log [held_code_only [read_case known.log]]] 0 {0 0}]
    list [dict exists $figures crossing_code] [format %.4f [dict get $figures offset_swept_signed_uv]]
} -result {0 -3.0156}

test held-code-sweep-wider {with the sweep 0 0, a log with the whole sweep fails} -body {
    calibration::figures [calibration::parse_log [read_case known.log]] 0 {0 0}
} -returnCodes error -result "forced codes 96 97 98 99 100 101 102 103 104, expected 100"

test held-code-sweep-missing {with the sweep 0 0, a log without the held code fails} -body {
    set text [edit_line [held_code_only [read_case known.log]] "sample 30.998e-06" ""]
    calibration::figures [calibration::parse_log $text] 0 {0 0}
} -returnCodes error -result "forced codes , expected 100"

test verify-code {a verify cycle at another code than the read-back one fails} -body {
    figures_of [edit_line [read_case known.log] "sample 2.4998e-05" "sample 2.4998e-05 101 1 0 150"]
} -returnCodes error -result "verify cycle has code 101, zero input 1, ready 0; read back 100"

test verify-input {a verify cycle with the input already released fails} -body {
    figures_of [edit_line [read_case known.log] "sample 2.4998e-05" "sample 2.4998e-05 100 0 0 150"]
} -returnCodes error -result "verify cycle has code 100, zero input 0, ready 0; read back 100"

test missing-strobe {a search strobe left out fails} -body {
    figures_of [edit_line [read_case known.log] "kick 15.0017e-06" ""]
} -returnCodes error -result "19 strobes in the searches, expected 20"

test missing-dvbe {a log without dVBE fails, so the gain is never assumed} -body {
    figures_of [edit_line [read_case known.log] "dvbe_uv" ""]
} -returnCodes error -result "dvbe_uv is missing"

test gain-off {a dVBE that gives a gain far from 5 fails} -body {
    figures_of [edit_line [read_case known.log] "dvbe_uv" "dvbe_uv = 27000"]
} -returnCodes error -result "measured gain 9.948 is not near 5"

test settle-strobe {a large kick in the last settle cycle is left out} -body {
    set text [edit_line [read_case known.log] "kick 4.0017e-06" "kick 4.0017e-06 -900 900"]
    rounded [figures_of $text] kick_uv
} -result 80.0000

test swept-offset {the forced sample at the read-back code, after ready, referred by the gain} -body {
    set text [edit_line [read_case known.log] "sample 30.998e-06" "sample 30.998e-06 100 1 1 -24.8704"]
    rounded [figures_of $text] offset_swept_signed_uv
} -result -5.0000

test empty-log {an empty log fails} -body {
    figures_of ""
} -returnCodes error -result "ready_s is missing"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
