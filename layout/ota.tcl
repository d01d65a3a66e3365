# Coetherm OTA: folded cascode drawn as stacked device strips, every net on its own m3 spine at the left

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]

# device sizes, um, as in circuit/ota.spice: model drain gate source body w l nf
set devices {
    tail    pfet    src  gt   vdd vdd 272    4    34
    ct      pfet    vdd  gt   vdd vdd 20     20   2
    in1     pfetlvt fa   inp  src vdd 672.18 0.97 68
    in2     pfetlvt fb   inn  src vdd 672.18 0.97 68
    gp      pfet    gn   vbp  vdd vdd 16     4    2
    gn      nfet    gn   gn   vss vss 4.8    4    1
    gc      nfet    vss  gn   vss vss 20     10   2
    sa      nfet    fa   gn   vss vss 67.2   4    14
    sb      nfet    fb   gn   vss vss 67.2   4    14
    ca      nfetlvt da   vbnc fa  vss 120    2    24
    cb      nfetlvt out  vbnc fb  vss 120    2    24
    rp      pfet    vbnc vbp  vdd vdd 16     4    2
    rc      nfet    vbnc vbnc rs  vss 4.5    4    1
    rs      nfet    rs   gn   vss vss 14.4   4    3
    nc      nfet    vss  vbnc vss vss 10     10   1
    qn      nfet    vbpc gn   vss vss 4.8    4    1
    qd      pfet    vbpc vbpc vdd vdd 0.55   1    1
    pc      pfet    vdd  vbpc vdd vdd 10     10   1
    pa      pfet    da   vbpc pa  vdd 32     0.5  4
    pb      pfet    out  vbpc pb  vdd 32     0.5  4
    ma      pfetlvt pa   da   vdd vdd 16     0.5  2
    mb      pfetlvt pb   da   vdd vdd 16     0.5  2
}

# tail gate resistor: nets, l, segments
set tail_resistor {vbp gt 20 1}

# finger order of an interdigitated pair: pairs of fingers in ABBA order (BAAB when flipped), a dummy pair at each end
proc abba {pairs flipped} {
    set fingers {d d}
    for {set index 0} {$index < $pairs} {incr index} {
        set owner [expr {(($index + 1) / 2) % 2 ^ $flipped ? "B" : "A"}]
        lappend fingers $owner $owner
    }
    return [concat $fingers {d d}]
}

proc plain {count} {
    return [lrepeat $count A]
}

# one device between dummy pairs; the cascodes and the PMOS cascodes differ in source, so they sit in
# neighbouring strips rather than sharing diffusion
proc guarded {count} {
    return [concat {d d} [lrepeat $count A] {d d}]
}

proc nf {name} {
    global devices
    foreach {key model drain gate source body w l count} $devices {
        if {$key eq $name} { return $count }
    }
    error "no device $name"
}

# strips from the bottom, with the devices they hold and their finger order; a pair shares its source
# The input pair and the sinks take two strips each, ABBA over BAAB.
set strips [list \
    {tail} [plain [nf tail]] \
    {in1 in2} [abba [expr {[nf in1] / 2}] 0] \
    {in1 in2} [abba [expr {[nf in1] / 2}] 1] \
    {sa sb} [abba [expr {[nf sa] / 2}] 0] \
    {sa sb} [abba [expr {[nf sa] / 2}] 1] \
    {ca} [guarded [nf ca]] \
    {cb} [guarded [nf cb]] \
    {pa} [guarded [nf pa]] \
    {pb} [guarded [nf pb]] \
    {ma mb} [abba [nf ma] 0] \
]
foreach name {gn gc rs rc nc qn gp rp qd pc ct} {
    lappend strips [list $name] [plain [nf $name]]
}

# drawing grid
set strip_gap 2.0
set contact_room 0.3
set spine_pitch 1.2
set spine_start -3.0

source [file join [file dirname [info script]] draw.tcl]

# every net gets a vertical m3 spine left of the strips; bars are wires that run left to it
set spines {}
set bars {}
proc spine_x {net} {
    global spines spine_start spine_pitch
    set index [lsearch -exact $spines $net]
    if {$index < 0} {
        lappend spines $net
        set index [expr {[llength $spines] - 1}]
    }
    return [expr {$spine_start - $index * $spine_pitch}]
}
proc bar {net layer y {right 0}} {
    global bars
    spine_x $net
    lappend bars [list $net $layer $y $right]
}

# high-resistance poly in horizontal segments, joined end to end; the extracted l of a segment is its body plus 0.16
proc resistor {x y net_start net_end length segments} {
    set piece [expr {double($length) / $segments}]
    set body [expr {$piece - 0.16}]
    for {set index 0} {$index < $segments} {incr index} {
        set level [expr {$y + $index * 1.0}]
        rect xpc $x $level [expr {$x + 2.16}] [expr {$level + 0.35}]
        rect ppres [expr {$x + 2.16}] $level [expr {$x + 2.16 + $body}] [expr {$level + 0.35}]
        rect xpc [expr {$x + 2.16 + $body}] $level [expr {$x + 4.32 + $body}] [expr {$level + 0.35}]
        foreach head [list [expr {$x + 0.085}] [expr {$x + 2.245 + $body}]] {
            rect mcon $head [expr {$level + 0.08}] [expr {$head + 1.985}] [expr {$level + 0.27}]
            rect m1 [expr {$head - 0.055}] [expr {$level + 0.05}] [expr {$head + 2.04}] [expr {$level + 0.3}]
        }
        if {$index + 1 < $segments} {
            set join [expr {$index % 2 == 0 ? $x + 3.17 + $body : $x + 0.5}]
            rect m1 $join [expr {$level + 0.05}] [expr {$join + 0.6}] [expr {$level + 1.3}]
        }
    }
    bar $net_start m1 [expr {$y + 0.175}] [expr {$x + 0.5}]
    set last [expr {$y + ($segments - 1) * 1.0}]
    if {$segments % 2 == 0} {
        bar $net_end m1 [expr {$last + 0.175}] [expr {$x + 0.5}]
    } else {
        set head [expr {$x + 3.5 + $body}]
        rect m1 [expr {$head - 0.16}] [expr {$last + 0.05}] [expr {$head + 0.16}] [expr {$last + 0.8}]
        via1_at $head [expr {$last + 0.8}]
        rect m2 $x [expr {$last + 0.64}] $head [expr {$last + 0.96}]
        bar $net_end m2 [expr {$last + 0.8}] $x
    }
    return [expr {$last + 1.5}]
}

proc device {name} {
    global devices
    foreach {key model drain gate source body w l nf} $devices {
        if {$key eq $name} {
            return [dict create model $model drain $drain gate $gate source $source body $body \
                finger [expr {$w / $nf}] l $l]
        }
    }
    error "no device $name"
}

drc off
snap internal
load ota -silent
select top cell
erase *
box 0 0 0 0

set y $strip_gap
foreach {names fingers} $strips {
    set first [device [lindex $names 0]]
    set drains [list [dict get $first drain]]
    set gates_net [list [dict get $first gate]]
    if {[llength $names] > 1} {
        set second [device [lindex $names 1]]
        lappend drains [dict get $second drain]
        lappend gates_net [dict get $second gate]
    }
    set model [dict get $first model]
    set source [dict get $first source]
    set body [dict get $first body]
    set finger [dict get $first finger]
    set l [dict get $first l]
    set p [string match p* $model]
    set diff [expr {$p ? "pdiff" : "ndiff"}]
    set contact [expr {$p ? "pdc" : "ndc"}]
    set fet [dict get {pfet pfet pfetlvt pfetlvt nfet nfet nfetlvt nfetlvt} $model]
    set sd [expr {max($contact_room, 0.75 - $l / 2.0)}]
    set pitch [expr {$sd + $l}]
    set count [llength $fingers]
    set length [expr {$count * $pitch + $sd}]

    set tap_y [expr {$y + 0.25}]
    set source_y [expr {$y + 1.1}]
    set gate_a_y [expr {$y + 1.85}]
    set bottom [expr {$y + 2.4}]
    set top [expr {$bottom + $finger}]
    set gate_b_y [expr {$top + 0.55}]
    set drain_y [list [expr {$top + 1.2}] [expr {$top + 2.8}]]

    # taps and well
    rect m1 0 $y $length [expr {$y + 0.5}]
    bar $body m1 $tap_y
    for {set tap 0.5} {$tap < $length} {set tap [expr {$tap + 4.0}]} {
        rect [expr {$p ? "nsd" : "psd"}] [expr {$tap - 0.205}] [expr {$tap_y - 0.205}] [expr {$tap + 0.205}] [expr {$tap_y + 0.205}]
        rect [expr {$p ? "nsc" : "psc"}] [expr {$tap - 0.085}] [expr {$tap_y - 0.085}] [expr {$tap + 0.085}] [expr {$tap_y + 0.085}]
        mcon_at $tap $tap_y
    }
    if {$p} {
        rect nwell -1.3 [expr {$y - 0.3}] [expr {$length + 0.6}] [expr {$top + 0.5}]
    }

    # diffusion, contacts and straps
    rect $diff 0 $bottom $length $top
    rect m1 0 [expr {$source_y - 0.2}] $length [expr {$source_y + 0.2}]
    bar $source m1 $source_y
    set used {}
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$index * $pitch + $sd / 2.0}]
        rect $contact [expr {$x - 0.085}] [expr {$bottom + 0.08}] [expr {$x + 0.085}] [expr {$top - 0.08}]
        rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
        rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.1}] [expr {$x + 0.085}] [expr {$top - 0.1}]
        set owner [lindex $fingers [expr {$index - 1}]]
        if {$index % 2 == 0 || $owner eq "d"} {
            rect m1 [expr {$x - 0.15}] [expr {$source_y - 0.2}] [expr {$x + 0.15}] [expr {$top - 0.04}]
        } else {
            set which [expr {$owner eq "A" ? 0 : 1}]
            set level [lindex $drain_y $which]
            rect m1 [expr {$x - 0.15}] [expr {$bottom + 0.04}] [expr {$x + 0.15}] $level
            via1_at $x $level
            lappend used $which $x
        }
    }

    # drain bars, one a device
    foreach which {0 1} {
        set xs {}
        foreach {index x} $used { if {$index == $which} { lappend xs $x } }
        if {[llength $xs] == 0} continue
        set level [lindex $drain_y $which]
        rect m2 0 [expr {$level - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$level + 0.16}]
        bar [lindex $drains $which] m2 $level
    }

    # gates: A down to its bar, B up to its own, dummies tied to the source
    # A dummy has drain, gate and source on one net, so that LVS drops it.
    set span {{} {}}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$sd + $index * $pitch}]
        set owner [lindex $fingers $index]
        if {$owner eq "A"} {
            rect poly $x [expr {$gate_a_y - 0.15}] [expr {$x + $l}] [expr {$top + 0.13}]
            lset span 0 [concat [lindex $span 0] $x]
        } elseif {$owner eq "B"} {
            rect poly $x [expr {$bottom - 0.13}] [expr {$x + $l}] [expr {$gate_b_y + 0.15}]
            lset span 1 [concat [lindex $span 1] $x]
        } else {
            set centre [expr {$x + $l / 2.0}]
            rect poly $x $gate_a_y [expr {$x + $l}] [expr {$top + 0.13}]
            poly_contact_at $centre $gate_a_y
            rect m1 [expr {$centre - $pitch / 2.0}] [expr {$gate_a_y - 0.15}] [expr {$centre + $pitch / 2.0}] [expr {$gate_a_y + 0.15}]
        }
        rect $fet $x $bottom [expr {$x + $l}] $top
    }
    foreach which {0 1} level [list $gate_a_y $gate_b_y] {
        set xs [lindex $span $which]
        if {[llength $xs] == 0} continue
        set left [tcl::mathfunc::min {*}$xs]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $l}]
        rect poly $left [expr {$level - 0.15}] $right [expr {$level + 0.15}]
        set centre [expr {$left + $l / 2.0}]
        poly_contact_at $centre $level
        via1_at $centre $level
        rect m2 0 [expr {$level - 0.16}] $centre [expr {$level + 0.16}]
        bar [lindex $gates_net $which] m2 $level
    }

    set y [expr {$top + 3.2 + $strip_gap}]
}

# tail gate resistor above the strips
set y [resistor 0 $y {*}$tail_resistor]
set height $y

# bars run left to their spines
foreach item $bars {
    lassign $item net layer level right
    set x [spine_x $net]
    if {$layer eq "m1"} {
        rect m1 [expr {$x - 0.2}] [expr {$level - 0.2}] $right [expr {$level + 0.2}]
        via1_at $x $level
    } else {
        rect m2 [expr {$x - 0.2}] [expr {$level - 0.16}] $right [expr {$level + 0.16}]
    }
    via2_at $x $level
}
foreach net $spines {
    set x [spine_x $net]
    set levels {}
    foreach item $bars { if {[lindex $item 0] eq $net} { lappend levels [lindex $item 2] } }
    set low($net) [expr {[tcl::mathfunc::min {*}$levels] - 0.3}]
    set high($net) [expr {[tcl::mathfunc::max {*}$levels] + 0.3}]
    rect m3 [expr {$x - 0.3}] $low($net) [expr {$x + 0.3}] $high($net)
}

# ports at the top end of their spines
set port 1
foreach net {inp inn out fa fb vbp vdd vss} {
    set x [spine_x $net]
    pin $net m3 [expr {$x - 0.3}] [expr {$high($net) - 0.6}] [expr {$x + 0.3}] $high($net) $port
    incr port
}

select top cell
file mkdir $out_dir
cd $out_dir
save ota
gds write ota
quit -noprompt
