# A figure read from an ngspice log: a finite number, or an error that names it

namespace eval figures {}

proc figures::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        return -code error "$what is not a number: \"$value\""
    }
    return $value
}
