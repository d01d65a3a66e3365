# Coetherm OTA: folded cascode drawn as stacked device strips, every net on its own m3 spine at the left

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
set here [file dirname [info script]]
source [file join $here draw.tcl]

# device table, read from the schematic, so that only the placement is kept here
set schematic [file join $here .. circuit ota.spice]
set devices [schematic_devices $schematic]
set ports [schematic_ports $schematic ota]

proc device {name} {
    global devices
    if {![dict exists $devices $name]} { error "circuit/ota.spice has no device x$name" }
    return [dict get $devices $name]
}

proc nf {name} {
    return [dict get [device $name] nf]
}

# finger orders: A and B are a strip's two devices, d a dummy
# Fingers go in pairs around a shared drain, ABBA along the strip (BAAB when flipped).
proc abba {name strips flipped} {
    set pairs [expr {[nf $name] / $strips}]
    set fingers {d}
    for {set index 0} {$index < $pairs} {incr index} {
        set owner [expr {(($index + 1) / 2) % 2 ^ $flipped ? "B" : "A"}]
        lappend fingers $owner $owner
    }
    lappend fingers d
    set count [llength [lsearch -all $fingers A]]
    if {$count * $strips != [nf $name] || [llength [lsearch -all $fingers B]] != $count} {
        error "x$name: [nf $name] fingers do not make ABBA pairs over $strips strips"
    }
    return $fingers
}

proc plain {name} {
    return [lrepeat [nf $name] A]
}

# ca and cb (and pa and pb) differ in source, so each takes a strip of its own between two dummies
proc guarded {name} {
    return [concat d [lrepeat [nf $name] A] d]
}

# strips from the bottom: guard ring, devices, finger order
# The pair and the sinks take two strips each, ABBA over BAAB, so both are common-centroid.
set plan [list \
    {} {tail} [plain tail] \
    pair {in1 in2} [abba in1 2 0] \
    pair {in1 in2} [abba in1 2 1] \
    folding {sa sb} [abba sa 2 0] \
    folding {sa sb} [abba sa 2 1] \
    folding {ca} [guarded ca] \
    folding {cb} [guarded cb] \
    {} {pb} [guarded pb] \
    {} {pa} [guarded pa] \
    {} {ma mb} [abba ma 1 0] \
]
foreach name {gp rp qd pc gn qn rs rc gc nc} {
    lappend plan {} [list $name] [plain $name]
}

set placed {}
foreach {ring names fingers} $plan {
    lappend placed {*}$names
}
if {[lsort -unique $placed] ne [lsort [dict keys $devices]]} {
    error "placed devices ([lsort -unique $placed]) differ from circuit/ota.spice ([lsort [dict keys $devices]])"
}

# guard rings: tap diffusion and net; the pair's n+ ring is also the tie of its own well
set rings {
    pair    {nsd src}
    folding {psd vss}
}

# drawing grid
set strip_gap 2.0
set contact_room 0.3
set ring_room 0.8
set spine_pitch 1.2
set spine_start -3.5

# every net gets a vertical m3 spine left of the strips, the signal nodes nearest
set spines {fa fb inp inn src out da pa pb gn vbnc rs vbpc vbt vbp vss vdd}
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

# dummy fingers by nets and size, with the diffusion they take, for the schematic's dummies section
set dummies [dict create]

# One strip of fingers from y up, which returns its length and the top of what it holds.
# Contacts run source, drain, source from the first active finger, and each drain is shared by
# a pair of fingers of one device.
proc strip {names fingers y own_well} {
    global contact_room dummies

    set first [device [lindex $names 0]]
    set drains [dict create A [dict get $first drain]]
    set gates [dict create A [dict get $first gate]]
    if {[llength $names] > 1} {
        set second [device [lindex $names 1]]
        dict set drains B [dict get $second drain]
        dict set gates B [dict get $second gate]
    }
    set model [dict get $first model]
    set source [dict get $first source]
    set body [dict get $first body]
    set l [dict get $first l]
    set finger [expr {double([dict get $first w]) / [dict get $first nf]}]
    set p [string match p* $model]
    set diff [expr {$p ? "pdiff" : "ndiff"}]
    set contact [expr {$p ? "pdc" : "ndc"}]
    set rail [expr {$p ? "vdd" : "vss"}]
    set sd [expr {max($contact_room, 0.75 - $l / 2.0)}]
    set pitch [expr {$sd + $l}]
    set count [llength $fingers]
    set length [expr {$count * $pitch + $sd}]

    # contact roles
    set active [lsearch -all -not -exact $fingers d]
    set first_active [lindex $active 0]
    set last_active [lindex $active end]
    if {[llength $active] != $last_active - $first_active + 1} { error "$names: a dummy inside the strip" }
    set roles {}
    for {set index 0} {$index <= $count} {incr index} {
        if {$index < $first_active || $index > $last_active + 1} {
            lappend roles S
        } else {
            lappend roles [expr {($index - $first_active) % 2 ? "D" : "S"}]
        }
        if {[lindex $roles end] eq "D" && $index < $count && [lindex $fingers $index] ne [lindex $fingers $index-1]} {
            error "$names: finger [expr {$index - 1}] shares its drain with another device or a dummy"
        }
    }

    # rows, with a rail of its own for the dummy gates where the body is not that rail
    set base $y
    set rail_y [expr {$y + 0.25}]
    if {[lsearch $fingers d] >= 0 && $body ne $rail} {
        set rail_y [expr {$y + 0.2}]
        rect m1 0 $y $length [expr {$y + 0.4}]
        bar $rail m1 $rail_y
        set y [expr {$y + 0.8}]
    }
    set tap_y [expr {$y + 0.25}]
    set source_y [expr {$y + 1.1}]
    set gate_low_y [expr {$y + 1.85}]
    set bottom [expr {$y + 2.4}]
    set top [expr {$bottom + $finger}]
    set gate_high_y [expr {$top + 0.55}]
    set lower [lindex $fingers $first_active]
    set upper [expr {$lower eq "A" ? "B" : "A"}]
    set drain_y [dict create $lower [expr {$top + 1.2}] $upper [expr {$top + 2.8}]]

    # taps and well, the taps clear of the dummies' gate contacts
    rect m1 0 $y $length [expr {$y + 0.5}]
    bar $body m1 $tap_y
    for {set tap 0.5} {$tap < $length} {set tap [expr {$tap + 4.0}]} {
        set clear 1
        foreach index [lsearch -all -exact $fingers d] {
            set left [expr {$sd + $index * $pitch}]
            if {$tap + 0.8 > $left && $tap - 0.8 < $left + $l} { set clear 0 }
        }
        if {!$clear} continue
        rect [expr {$p ? "nsd" : "psd"}] [expr {$tap - 0.205}] [expr {$tap_y - 0.205}] [expr {$tap + 0.205}] [expr {$tap_y + 0.205}]
        rect [expr {$p ? "nsc" : "psc"}] [expr {$tap - 0.085}] [expr {$tap_y - 0.085}] [expr {$tap + 0.085}] [expr {$tap_y + 0.085}]
        mcon_at $tap $tap_y
    }
    if {$p && $own_well} {
        rect nwell -1.3 [expr {$base - 0.3}] [expr {$length + 0.6}] [expr {$top + 0.5}]
    }

    # diffusion, contacts and straps
    rect $diff 0 $bottom $length $top
    rect m1 0 [expr {$source_y - 0.2}] $length [expr {$source_y + 0.2}]
    bar $source m1 $source_y
    set drain_x {A {} B {}}
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$index * $pitch + $sd / 2.0}]
        rect $contact [expr {$x - 0.085}] [expr {$bottom + 0.08}] [expr {$x + 0.085}] [expr {$top - 0.08}]
        rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
        rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.1}] [expr {$x + 0.085}] [expr {$top - 0.1}]
        if {[lindex $roles $index] eq "D"} {
            set owner [lindex $fingers $index-1]
            set level [dict get $drain_y $owner]
            rect m1 [expr {$x - 0.15}] [expr {$bottom + 0.04}] [expr {$x + 0.15}] $level
            via1_at $x $level
            dict lappend drain_x $owner $x
        } else {
            rect m1 [expr {$x - 0.15}] [expr {$source_y - 0.2}] [expr {$x + 0.15}] [expr {$top - 0.04}]
        }
    }

    # drain bars, one a device
    foreach owner {A B} {
        set xs [dict get $drain_x $owner]
        if {[llength $xs] == 0} continue
        set level [dict get $drain_y $owner]
        rect m2 0 [expr {$level - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$level + 0.16}]
        bar [dict get $drains $owner] m2 $level
    }

    # gates, dummies down to the rail
    # The first device takes the bar below and the other the bar above. In a flipped strip the
    # two devices thus trade bars as well as places, and each input sees the same wiring.
    set span {A {} B {}}
    set straps {A {} B {}}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$sd + $index * $pitch}]
        set owner [lindex $fingers $index]
        if {$owner eq $lower} {
            rect poly $x [expr {$gate_low_y - 0.15}] [expr {$x + $l}] [expr {$top + 0.13}]
            dict lappend span $owner $x [expr {$x + $l}]
            if {[lindex $roles $index+1] eq "D"} { dict lappend straps $owner [expr {$x + $l + $sd / 2.0}] }
        } elseif {$owner eq $upper} {
            rect poly $x [expr {$bottom - 0.13}] [expr {$x + $l}] [expr {$gate_high_y + 0.15}]
            dict lappend span $owner $x [expr {$x + $l}]
            if {[lindex $roles $index] eq "S"} { dict lappend straps $owner [expr {$x - $sd / 2.0}] }
        } else {
            rect poly $x [expr {$rail_y - 0.165}] [expr {$x + $l}] [expr {$top + 0.13}]
            poly_contact_at [expr {$x + $l / 2.0}] $rail_y
            dummy_share $names $model $source $rail $body $l $finger $sd $index $count
        }
        rect [dict get {pfet pfet pfetlvt pfetlvt nfet nfet nfetlvt nfetlvt} $model] $x $bottom [expr {$x + $l}] $top
    }

    # Gate bars are strapped in m2 with a poly contact at every finger pair, so every finger is
    # fed from its own end. At 48 ohm a square, a third of a finger's end-to-end resistance over
    # the fingers in parallel leaves 48 * 8.4 / 1 / 3 / 24 = 5.6 ohm in one input device and
    # 48 * 7.5 / 8 / 3 / 16 = 0.94 ohm in one sink. The poly contacts (152 ohm each, 12 and 8 of
    # them) and the m2 straps now add more than the poly, about 25 and 36 ohm in all.
    foreach owner [list $lower $upper] level [list $gate_low_y $gate_high_y] {
        set xs [dict get $straps $owner]
        if {[llength $xs] == 0} continue
        set ends [concat [dict get $span $owner] [expr {[tcl::mathfunc::min {*}$xs] - 0.165}] [expr {[tcl::mathfunc::max {*}$xs] + 0.165}]]
        rect poly [tcl::mathfunc::min {*}$ends] [expr {$level - 0.15}] [tcl::mathfunc::max {*}$ends] [expr {$level + 0.15}]
        foreach x $xs {
            poly_contact_at $x $level
            via1_at $x $level
        }
        rect m2 0 [expr {$level - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$level + 0.16}]
        bar [dict get $gates $owner] m2 $level
    }

    return [list $length [expr {$top + 2.96}]]
}

# A dummy's drain and source both sit on its strip's source. Magic splits each contact's
# diffusion between the fingers beside it, and that split is what the dummy is given.
proc dummy_share {names model net rail body l finger sd index count} {
    global dummies
    if {$net eq $rail} return
    set name [lindex $names 0]
    if {[llength $names] > 1} { set name [string range $name 0 end-1] }
    set key [list $name $model $net $rail $body $l $finger]
    set area 0.0
    set perimeter 0.0
    foreach side [list $index [expr {$index + 1}]] {
        set sharing [expr {$side == 0 || $side == $count ? 1 : 2}]
        set area [expr {$area + $sd * $finger / $sharing}]
        set perimeter [expr {$perimeter + 2 * ($sd + $finger) / $sharing}]
    }
    if {![dict exists $dummies $key]} { dict set dummies $key {0 0.0 0.0} }
    lassign [dict get $dummies $key] fingers total_area total_perimeter
    dict set dummies $key [list [incr fingers] [expr {$total_area + $area}] [expr {$total_perimeter + $perimeter}]]
}

drc off
snap internal
load ota -silent
select top cell
erase *
box 0 0 0 0

# strips, and a guard ring round each group that names one
set y $strip_gap
set index 0
while {$index < [llength $plan]} {
    set ring [lindex $plan $index]
    set group {}
    while {$index < [llength $plan] && [lindex $plan $index] eq $ring} {
        lappend group [lindex $plan $index+1] [lindex $plan $index+2]
        incr index 3
        if {$ring eq ""} break
    }
    if {$ring eq ""} {
        lassign [strip {*}$group $y 1] length contents
        set y [expr {$contents + $strip_gap}]
        continue
    }

    lassign [dict get $rings $ring] diff net
    set ring_bottom $y
    set first_bar [llength $bars]
    set y [expr {$y + 0.41 + $ring_room}]
    set widest 0
    foreach {names fingers} $group {
        lassign [strip $names $fingers $y 0] length contents
        set widest [expr {max($widest, $length)}]
        set y [expr {$contents + $strip_gap}]
    }
    set x1 [expr {-$ring_room - 0.41}]
    set x2 [expr {$widest + $ring_room + 0.41}]
    set ring_top [expr {$contents + $ring_room + 0.41}]
    guard_ring $diff $x1 $ring_bottom $x2 $ring_top
    foreach item [lrange $bars $first_bar end] {
        lassign $item bar_net layer level
        if {$bar_net eq $net && $layer eq "m1"} { ring_tap [expr {$x1 + 0.205}] $level }
    }
    if {$diff eq "nsd"} {
        rect nwell [expr {$x1 - 0.3}] [expr {$ring_bottom - 0.3}] [expr {$x2 + 0.3}] [expr {$ring_top + 0.3}]
    }
    set y [expr {$ring_top + $strip_gap}]
}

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
    set levels($net) {}
    foreach item $bars {
        if {[lindex $item 0] eq $net} { lappend levels($net) [lindex $item 2] }
    }
    if {[llength $levels($net)] == 0} continue
    set x [spine_x $net]
    set low($net) [expr {[tcl::mathfunc::min {*}$levels($net)] - 0.3}]
    set high($net) [expr {[tcl::mathfunc::max {*}$levels($net)] + 0.3}]
    rect m3 [expr {$x - 0.3}] $low($net) [expr {$x + 0.3}] $high($net)
}

# pins on the cell's left edge, each on an m4 stub from near the middle of its spine
# A stub keeps 0.3 um from the others and stays off its own spine's vias, so a spine with one
# bar grows to reach its stub.
set edge [expr {[spine_x [lindex $spines end]] - 1.5}]
set stubs {}
set port 1
foreach net $ports {
    if {![info exists low($net)]} { error "port $net has no spine" }
    set x [spine_x $net]
    set middle [expr {($low($net) + $high($net)) / 2.0}]
    set found ""
    for {set step 0} {$step < 10000 && $found eq ""} {incr step} {
        set level [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
        if {$level < $strip_gap || $level > $y} continue
        set clear 1
        foreach other $stubs { if {abs($level - $other) < 0.8} { set clear 0 } }
        foreach via $levels($net) { if {abs($level - $via) < 0.5} { set clear 0 } }
        if {$clear} { set found $level }
    }
    if {$found eq ""} { error "no room for the pin of $net" }
    lappend stubs $found
    rect m3 [expr {$x - 0.3}] [expr {min($low($net), $found - 0.3)}] [expr {$x + 0.3}] [expr {max($high($net), $found + 0.3)}]
    via3_at $x $found
    rect m4 $edge [expr {$found - 0.25}] [expr {$x + 0.2}] [expr {$found + 0.25}]
    pin $net m4 $edge [expr {$found - 0.25}] [expr {$edge + 0.6}] [expr {$found + 0.25}] $port
    incr port
}

# dummies as drawn, in the schematic's form, to paste into its dummies section
file mkdir $out_dir
set handle [open [file join $out_dir ota_dummies.spice] w]
dict for {key value} $dummies {
    lassign $key name model net rail body l finger
    lassign $value fingers area perimeter
    set kit [dict get {pfet pfet_01v8 pfetlvt pfet_01v8_lvt nfet nfet_01v8 nfetlvt nfet_01v8_lvt} $model]
    puts $handle [format "xd%s %s %s %s %s sky130_fd_pr__%s w=%.6g l=%g nf=%d ad=%.4g as=%.4g pd=%.4g ps=%.4g" \
        $name $net $rail $net $body $kit [expr {$fingers * $finger}] $l $fingers \
        [expr {$area / 2}] [expr {$area / 2}] [expr {$perimeter / 2}] [expr {$perimeter / 2}]]
}
close $handle

select top cell
cd $out_dir
save ota
gds write ota
quit -noprompt
