# Drawing helpers shared by the Magic scripts of the OTA, the trim DAC and the capacitor array

proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make $index
}

# contacts centred on (x, y), each with its own landing pads
proc mcon_at {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.175}] [expr {$x + 0.15}] [expr {$y + 0.175}]
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc poly_contact_at {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon_at $x $y
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# guard ring of tap diffusion (psd or nsd) inside the box, with li all round and m1 on every side
# but the left, which the bars to the spines cross. ring_tap joins it there to a bar of its net.
proc guard_ring {diff x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $diff]
    set band 0.41
    set middle [expr {$band / 2.0}]
    rect $diff $x1 $y1 $x2 [expr {$y1 + $band}]
    rect $diff $x1 [expr {$y2 - $band}] $x2 $y2
    rect $diff $x1 $y1 [expr {$x1 + $band}] $y2
    rect $diff [expr {$x2 - $band}] $y1 $x2 $y2
    foreach y [list [expr {$y1 + $middle}] [expr {$y2 - $middle}]] {
        rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect mcon [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
        rect m1 [expr {$x1 + 0.5}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    }
    foreach x [list [expr {$x1 + $middle}] [expr {$x2 - $middle}]] {
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    }
    set x [expr {$x2 - $middle}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
    rect m1 [expr {$x - 0.15}] [expr {$y1 + 0.05}] [expr {$x + 0.15}] [expr {$y2 - 0.05}]
}

proc ring_tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# devices of a schematic's subcircuit, down to its dummies section: name (without the x) to
# model, drain, gate, source, body, w, l and nf
proc schematic_devices {path} {
    set models {
        sky130_fd_pr__pfet_01v8 pfet sky130_fd_pr__pfet_01v8_lvt pfetlvt
        sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__nfet_01v8_lvt nfetlvt
    }
    set devices [dict create]
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[string match -nocase {\* dummies*} $line]} break
        if {[string match +* $line]} { error "$path: continuation lines are not read" }
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name drain gate source body model rest]} continue
        if {![dict exists $models $model]} { error "$path: x$name is a $model, which is not drawn here" }
        set values [dict create nf 1]
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $rest] { dict set values [string tolower $key] $value }
        foreach key {w l} {
            if {![dict exists $values $key]} { error "$path: x$name has no $key" }
        }
        dict set devices $name [dict create model [dict get $models $model] drain $drain gate $gate \
            source $source body $body w [dict get $values w] l [dict get $values l] nf [dict get $values nf]]
    }
    close $handle
    return $devices
}

proc schematic_ports {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} { error "$path: no subcircuit $cell" }
    return [regexp -all -inline {\S+} $ports]
}
