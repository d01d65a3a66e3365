# Tests of the drift bench's figures
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib drift_figures.tcl]

proc read_case {name} {
    set handle [open [file join $::root tests cases drift $name]]
    set text [read $handle]
    close $handle
    return $text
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

proc rounded {figures names} {
    lmap name $names {format %.2f [dict get $figures $name]}
}

set names {code offset_cold_low_uv offset_cold_high_uv offset_hot_low_uv offset_hot_high_uv offset_uv}

test known-answer {each end by temperature and supply, worst by magnitude} -body {
    rounded [drift::figures [read_case known.log]] $names
} -result {147.00 -120.50 88.00 210.25 -230.75 230.75}

test reversed-order {the same figures with the lines reversed} -body {
    rounded [drift::figures [join [lreverse [split [read_case known.log] \n]] \n]] $names
} -result {147.00 -120.50 88.00 210.25 -230.75 230.75}

test worst-positive {a larger positive end wins over a negative one} -body {
    set text [edit_line [read_case known.log] "end -40 1.62" "end -40 1.62 0.8342 240.5"]
    rounded [drift::figures $text] offset_uv
} -result 240.50

test missing-end {a log without one end fails} -body {
    drift::figures [edit_line [read_case known.log] "end 125 1.98" ""]
} -returnCodes error -result "no end at 125 C and 1.98 V"

test garbled-end {an end with a word for the offset fails} -body {
    drift::figures [edit_line [read_case known.log] "end 125 1.98" "end 125 1.98 0.5473 abc"]
} -returnCodes error -result {end offset is not a number: "abc"}

test moved-point {a calibration point that moved after the ends fails} -body {
    drift::figures [edit_line [read_case known.log] "return_uv" "return_uv = 30"]
} -returnCodes error -result "the calibration point moved by 40 uV at the output after the ends"

test missing-gain {a log without the gain fails} -body {
    drift::figures [edit_line [read_case known.log] "gain" ""]
} -returnCodes error -result "gain is missing"

test empty-log {an empty log fails} -body {
    drift::figures ""
} -returnCodes error -result "code is missing"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
