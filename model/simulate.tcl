# The model in Icarus: compiled with one corner's parameters, run in one of the bench's modes

namespace eval model_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc model_run::compile {params vvp} {
    variable root
    if {![file exists $params]} {
        return -code error "no parameter file $params"
    }
    set sources [lmap name {model/coetherm_model_tb.sv model/coetherm.sv rtl/coetherm_cal.sv} {
        file join $root $name
    }]
    if {[catch {exec iverilog -g2012 -I [file join $root model] -DCOETHERM_PARAMS="[file normalize $params]" \
            -s coetherm_model_tb -o $vvp {*}$sources 2>@1} message]} {
        return -code error "iverilog failed: $message"
    }
    return $vvp
}

# one run; plusargs such as +mode=sweep +temp=27
proc model_run::run {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} text]} {
        return -code error "vvp failed: $text"
    }
    foreach line [split $text \n] {
        if {[regexp {^(FATAL|ERROR|Error)} $line]} {
            return -code error "vvp reported \"$line\""
        }
    }
    return $text
}
