# Coetherm trim DAC: common-centroid array of unit current sources, steering switches and local inverters

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]

# device sizes, um, as in circuit/trim_dac.spice
set bits 8
set unit_w 0.5
set unit_l 16
set switch_w {0.5 1 2 4 8 16 32 64}
set switch_finger 0.5
set switch_l 0.15
set inverter_pw 0.84
set inverter_nw 0.42
set inverter_l 0.15

# active array, rows times columns = 2^bits - 1; bit 0 takes the centre
set rows 15
set columns 17

# drawing grid
set sd 0.3
set unit_gap 0.4
set row_pitch [expr {2.5 + $unit_w}]
set track_pitch 0.8
set column_pitch [expr {2 * $sd + $unit_l + $unit_gap}]

source [file join [file dirname [info script]] draw.tcl]

# One diffusion strip of nf gates of length l from x, y (bottom of the diffusion), width w.
# The contacts alternate source (even) and drain (odd); returns their centres.
proc strip {type x y w l nf} {
    global sd
    set contact [dict get {pdiff pdc ndiff ndc} $type]
    set fet [dict get {pdiff pfet ndiff nfet} $type]
    set length [expr {($nf + 1) * $sd + $nf * $l}]
    rect $type $x $y [expr {$x + $length}] [expr {$y + $w}]
    set centres {}
    for {set i 0} {$i <= $nf} {incr i} {
        set left [expr {$x + $i * ($sd + $l)}]
        rect $contact [expr {$left + 0.065}] [expr {$y + 0.08}] [expr {$left + 0.235}] [expr {$y + $w - 0.08}]
        rect li [expr {$left + 0.065}] $y [expr {$left + 0.235}] [expr {$y + $w}]
        lappend centres [expr {$left + $sd / 2.0}]
        if {$i < $nf} {
            rect $fet [expr {$left + $sd}] $y [expr {$left + $sd + $l}] [expr {$y + $w}]
        }
    }
    return $centres
}

# gate poly from the strip down (or up) to a poly bar between bar_low and bar_high
proc gates {x y w l nf bar_low bar_high} {
    global sd
    for {set i 0} {$i < $nf} {incr i} {
        set left [expr {$x + $sd + $i * ($sd + $l)}]
        rect poly $left [expr {min($bar_low, $y - 0.13)}] [expr {$left + $l}] [expr {max($bar_high, $y + $w + 0.13)}]
    }
    rect poly $x $bar_low [expr {$x + ($nf + 1) * $sd + $nf * $l}] $bar_high
}

drc off
snap internal
load trim_dac -silent
select top cell
erase *
box 0 0 0 0

# bit of every array place: bit 0 in the centre, the other bits in point-symmetric pairs,
# handed out by the binary ruler sequence along the distance from the centre
set centre_row [expr {($rows - 1) / 2}]
set centre_column [expr {($columns - 1) / 2}]
if {$rows * $columns != (1 << $bits) - 1 || $rows % 2 == 0 || $columns % 2 == 0} {
    error "the array must be odd by odd and hold 2^bits - 1 units"
}
set half {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row * $columns + $column >= $centre_row * $columns + $centre_column} continue
        set dx [expr {($column - $centre_column) * $column_pitch}]
        set dy [expr {($row - $centre_row) * $row_pitch}]
        lappend half [list [expr {hypot($dx, $dy)}] $row $column]
    }
}
set half [lsort -real -index 0 $half]
set assigned($centre_row,$centre_column) 0
set count 0
foreach place $half {
    incr count
    set zeros 0
    while {($count >> $zeros & 1) == 0} { incr zeros }
    set bit [expr {$bits - 1 - $zeros}]
    lassign $place distance row column
    set assigned($row,$column) $bit
    set assigned([expr {$rows - 1 - $row}],[expr {$columns - 1 - $column}]) $bit
}

# unit array with a ring of dummies; grid place (row, column) holds array place (row - 1, column - 1)
set grid_rows [expr {$rows + 2}]
set grid_columns [expr {$columns + 2}]
set dummy_shift 1.0
set array_right [expr {$grid_columns * $column_pitch + $dummy_shift}]
set array_top [expr {$grid_rows * $row_pitch}]
set spine_vdd -3.3
set spine_gate -2.0
set unit_length [expr {2 * $sd + $unit_l}]

# the dummy columns stand apart by dummy_shift, to leave room for the gate contact of the active units
proc column_x {column} {
    global column_pitch dummy_shift columns
    set x [expr {$column * $column_pitch}]
    if {$column == 0} { return [expr {$x - $dummy_shift}] }
    if {$column == $columns + 1} { return [expr {$x + $dummy_shift}] }
    return $x
}

for {set row 0} {$row < $grid_rows} {incr row} {
    set base [expr {$row * $row_pitch}]
    set diff_y [expr {$base + 1.6}]

    # vdd rail, poly bar of the row's gates and its contact to the vbpd spine
    rect m1 [expr {$spine_vdd - 0.5}] $base [expr {$array_right + 0.5}] [expr {$base + 0.5}]
    set first [column_x 1]
    set last [expr {[column_x $columns] + $unit_length}]
    if {$row > 0 && $row <= $rows} {
        set contact [expr {$first - 0.7}]
        rect poly [expr {$contact - 0.165}] [expr {$base + 0.8}] $last [expr {$base + 1.2}]
        poly_contact_at $contact [expr {$base + 1.0}]
        via1_at $contact [expr {$base + 1.0}]
        rect m2 $spine_gate [expr {$base + 0.84}] $contact [expr {$base + 1.16}]
    } else {
        rect poly [column_x 0] [expr {$base + 0.8}] [expr {[column_x [expr {$columns + 1}]] + $unit_length}] [expr {$base + 1.2}]
    }


    for {set column 0} {$column < $grid_columns} {incr column} {
        set x [column_x $column]
        set tap [expr {$x + $column_pitch / 2.0}]
        rect nsd [expr {$tap - 0.205}] [expr {$base + 0.045}] [expr {$tap + 0.205}] [expr {$base + 0.455}]
        rect nsc [expr {$tap - 0.085}] [expr {$base + 0.165}] [expr {$tap + 0.085}] [expr {$base + 0.335}]
        mcon_at $tap [expr {$base + 0.25}]

        set centres [strip pdiff $x $diff_y $unit_w $unit_l 1]
        gates $x $diff_y $unit_w $unit_l 1 [expr {$base + 0.8}] [expr {$base + 1.2}]
        lassign $centres source drain
        set contact_y [expr {$diff_y + $unit_w / 2.0}]

        mcon_at $source $contact_y
        rect m1 [expr {$source - 0.15}] $base [expr {$source + 0.15}] $contact_y

        set active [expr {$row > 0 && $row <= $rows && $column > 0 && $column <= $columns}]
        mcon_at $drain $contact_y
        if {!$active} {
            # dummy gate tied to vdd under its source strap, so that LVS drops the dummy
            poly_contact_at $source [expr {$base + 1.0}]
            rect m1 [expr {$drain - 0.15}] $base [expr {$drain + 0.15}] $contact_y
            continue
        }
        set bit $assigned([expr {$row - 1}],[expr {$column - 1}])
        set track [expr {$x + $sd + 1.0 + $bit * $track_pitch}]
        rect m1 $track [expr {$contact_y - 0.145}] $drain [expr {$contact_y + 0.145}]
        via1_at $track $contact_y
    }
}

# spines and the array's n-well
rect m1 [expr {$spine_vdd - 0.5}] 0 [expr {$spine_vdd + 0.5}] $array_top
rect nwell [expr {$spine_vdd - 0.6}] -0.4 [expr {$array_right + 0.2}] [expr {$array_top - 0.5}]
rect m2 [expr {$spine_gate - 0.16}] 0 [expr {$spine_gate + 0.16}] [expr {$array_top + 0.5}]

# bit tracks up the active columns to one m3 bus per bit above the array
set bus_base [expr {$array_top + 1.0}]
for {set column 1} {$column <= $columns} {incr column} {
    set x [column_x $column]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set track [expr {$x + $sd + 1.0 + $bit * $track_pitch}]
        set bus_y [expr {$bus_base + $bit * $track_pitch}]
        rect m2 [expr {$track - 0.16}] [expr {$row_pitch + 1.6}] [expr {$track + 0.16}] $bus_y
        via2_at $track $bus_y
    }
}

# bit cells right of the array: switch to fa, switch to fb, inverter; one m1 bar per shared net
set bus_top [expr {$bus_base + ($bits - 1) * $track_pitch + 0.2}]
set cell_y [expr {$bus_top + 1.5}]
set cell_x [expr {$array_right + 4.0}]
set cells_left [expr {$cell_x - 0.4}]
set port 1
for {set bit 0} {$bit < $bits} {incr bit} {
    set fingers [expr {round([lindex $switch_w $bit] / $switch_finger)}]
    set device_x [expr {$cell_x + 2.6}]
    set gate_line [expr {$cell_x + 0.3}]
    set complement_line [expr {$cell_x + 1.1}]
    set source_line [expr {$cell_x + 1.9}]
    set y $cell_y

    # switch to fa, gate t
    set centres [strip pdiff $device_x [expr {$y + 1.2}] $switch_finger $switch_l $fingers]
    gates $device_x [expr {$y + 1.2}] $switch_finger $switch_l $fingers [expr {$y + 0.6}] [expr {$y + 0.9}]
    set switch_right [lindex $centres end]
    set index 0
    foreach centre $centres {
        mcon_at $centre [expr {$y + 1.2 + $switch_finger / 2.0}]
        if {$index % 2 == 0} {
            rect m1 [expr {$centre - 0.15}] $y [expr {$centre + 0.15}] [expr {$y + 1.45}]
        } else {
            rect m1 [expr {$centre - 0.15}] [expr {$y + 1.45}] [expr {$centre + 0.15}] [expr {$y + 2.5}]
        }
        incr index
    }
    rect m1 [expr {$source_line - 0.16}] $y [expr {$switch_right + 0.15}] [expr {$y + 0.3}]
    rect poly $gate_line [expr {$y + 0.6}] $device_x [expr {$y + 0.9}]
    poly_contact_at $gate_line [expr {$y + 0.75}]
    via1_at $gate_line [expr {$y + 0.75}]
    via1_at $source_line [expr {$y + 0.15}]

    # switch to fb, gate t complement
    set centres [strip pdiff $device_x [expr {$y + 3.6}] $switch_finger $switch_l $fingers]
    gates $device_x [expr {$y + 3.6}] $switch_finger $switch_l $fingers [expr {$y + 4.5}] [expr {$y + 4.8}]
    set index 0
    foreach centre $centres {
        mcon_at $centre [expr {$y + 3.6 + $switch_finger / 2.0}]
        if {$index % 2 == 0} {
            rect m1 [expr {$centre - 0.15}] [expr {$y + 3.85}] [expr {$centre + 0.15}] [expr {$y + 5.4}]
        } else {
            rect m1 [expr {$centre - 0.15}] [expr {$y + 2.9}] [expr {$centre + 0.15}] [expr {$y + 3.85}]
        }
        incr index
    }
    rect m1 [expr {$source_line - 0.16}] [expr {$y + 5.1}] [expr {$switch_right + 0.15}] [expr {$y + 5.4}]
    rect poly $complement_line [expr {$y + 4.5}] $device_x [expr {$y + 4.8}]
    poly_contact_at $complement_line [expr {$y + 4.65}]
    via1_at $complement_line [expr {$y + 4.65}]
    via1_at $source_line [expr {$y + 5.25}]

    # inverter, p side from the vdd bar
    lassign [strip pdiff $device_x [expr {$y + 7.3}] $inverter_pw $inverter_l 1] source drain
    gates $device_x [expr {$y + 7.3}] $inverter_pw $inverter_l 1 [expr {$y + 6.6}] [expr {$y + 6.9}]
    set contact_y [expr {$y + 7.3 + $inverter_pw / 2.0}]
    mcon_at $source $contact_y
    mcon_at $drain $contact_y
    rect m1 [expr {$source - 0.15}] [expr {$y + 5.8}] [expr {$source + 0.15}] $contact_y
    rect m1 [expr {$drain - 0.15}] $contact_y [expr {$drain + 0.15}] [expr {$y + 8.9}]
    rect poly $gate_line [expr {$y + 6.6}] $device_x [expr {$y + 6.9}]
    poly_contact_at $gate_line [expr {$y + 6.75}]
    via1_at $gate_line [expr {$y + 6.75}]

    # inverter, n side to the vss bar
    lassign [strip ndiff $device_x [expr {$y + 9.2}] $inverter_nw $inverter_l 1] source drain
    gates $device_x [expr {$y + 9.2}] $inverter_nw $inverter_l 1 [expr {$y + 10.0}] [expr {$y + 10.3}]
    set contact_y [expr {$y + 9.2 + $inverter_nw / 2.0}]
    mcon_at $source $contact_y
    mcon_at $drain $contact_y
    rect m1 [expr {$source - 0.15}] $contact_y [expr {$source + 0.15}] [expr {$y + 10.9}]
    rect m1 [expr {$drain - 0.15}] [expr {$y + 8.6}] [expr {$drain + 0.15}] $contact_y
    rect poly $gate_line [expr {$y + 10.0}] $device_x [expr {$y + 10.3}]
    poly_contact_at $gate_line [expr {$y + 10.15}]
    via1_at $gate_line [expr {$y + 10.15}]

    # complement bar and the cell's vertical lines
    rect m1 [expr {$complement_line - 0.16}] [expr {$y + 8.6}] [expr {$drain + 0.15}] [expr {$y + 8.9}]
    via1_at $complement_line [expr {$y + 8.75}]
    rect m2 [expr {$complement_line - 0.16}] [expr {$y + 4.65}] [expr {$complement_line + 0.16}] [expr {$y + 8.75}]
    set bus_y [expr {$bus_base + $bit * $track_pitch}]
    rect m2 [expr {$source_line - 0.16}] $bus_y [expr {$source_line + 0.16}] [expr {$y + 5.25}]
    via2_at $source_line $bus_y
    rect m2 [expr {$gate_line - 0.16}] [expr {$y + 0.75}] [expr {$gate_line + 0.16}] [expr {$y + 11.5}]
    pin t$bit m2 [expr {$gate_line - 0.16}] [expr {$y + 11.5}] [expr {$gate_line + 0.16}] [expr {$y + 11.8}] $port
    incr port

    # well taps
    set tap [expr {max($switch_right, $drain) + 0.8}]
    rect nsd [expr {$tap - 0.205}] [expr {$y + 5.845}] [expr {$tap + 0.205}] [expr {$y + 6.255}]
    rect nsc [expr {$tap - 0.085}] [expr {$y + 5.965}] [expr {$tap + 0.085}] [expr {$y + 6.135}]
    mcon_at $tap [expr {$y + 6.05}]
    rect psd [expr {$tap - 0.205}] [expr {$y + 10.545}] [expr {$tap + 0.205}] [expr {$y + 10.955}]
    rect psc [expr {$tap - 0.085}] [expr {$y + 10.665}] [expr {$tap + 0.085}] [expr {$y + 10.835}]
    mcon_at $tap [expr {$y + 10.75}]

    set cell_x [expr {$tap + 0.8}]
}
set cells_right $cell_x

# shared bars: fa, fb, vdd, vss; vdd joins the array's spine
set y $cell_y
rect m1 $cells_left [expr {$y + 2.2}] $cells_right [expr {$y + 2.5}]
rect m1 $cells_left [expr {$y + 2.9}] $cells_right [expr {$y + 3.2}]
rect m1 [expr {$spine_vdd - 0.5}] [expr {$y + 5.8}] $cells_right [expr {$y + 6.3}]
rect m1 $cells_left [expr {$y + 10.6}] $cells_right [expr {$y + 10.9}]
rect m1 [expr {$spine_vdd - 0.5}] $array_top [expr {$spine_vdd + 0.5}] [expr {$y + 6.3}]
rect nwell [expr {$cells_left - 0.4}] [expr {$y - 0.4}] [expr {$cells_right + 0.4}] [expr {$y + 8.4}]

# more n-well taps under the vdd bar, for the long switch strips
for {set tap [expr {$cells_left + 0.6}]} {$tap < $cells_right - 1.0} {set tap [expr {$tap + 8.0}]} {
    rect nsd [expr {$tap - 0.205}] [expr {$y + 5.845}] [expr {$tap + 0.205}] [expr {$y + 6.255}]
    rect nsc [expr {$tap - 0.085}] [expr {$y + 5.965}] [expr {$tap + 0.085}] [expr {$y + 6.135}]
    mcon_at $tap [expr {$y + 6.05}]
}

for {set bit 0} {$bit < $bits} {incr bit} {
    set bus_y [expr {$bus_base + $bit * $track_pitch}]
    rect m3 [expr {$column_pitch + $sd}] [expr {$bus_y - 0.2}] $cells_right [expr {$bus_y + 0.2}]
}

pin fa m1 $cells_right [expr {$y + 2.2}] [expr {$cells_right + 0.5}] [expr {$y + 2.5}] $port
pin fb m1 $cells_right [expr {$y + 2.9}] [expr {$cells_right + 0.5}] [expr {$y + 3.2}] [incr port]
pin vbpd m2 [expr {$spine_gate - 0.16}] [expr {$array_top + 0.5}] [expr {$spine_gate + 0.16}] [expr {$array_top + 0.8}] [incr port]
pin vdd m1 [expr {$spine_vdd - 0.5}] -0.5 [expr {$spine_vdd + 0.5}] 0 [incr port]
pin vss m1 $cells_right [expr {$y + 10.6}] [expr {$cells_right + 0.5}] [expr {$y + 10.9}] [incr port]

select top cell
file mkdir $out_dir
cd $out_dir
save trim_dac
gds write trim_dac
quit -noprompt
