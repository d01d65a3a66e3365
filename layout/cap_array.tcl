# Coetherm capacitor array: Cs (five units) and Cf (one) in a ring of dummy MIM units

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]

# unit and grid, um
set unit 10.0
set pitch 15.0
set rim 0.2
set wire 1.0
set edge -3.0

# rows from the bottom; S is Cs, F is Cf, D a dummy
set plan {
    {D D D D D}
    {D D S D D}
    {D S F S D}
    {D D S S D}
    {D D D D D}
}

source [file join [file dirname [info script]] draw.tcl]

proc kind {row column} {
    global plan
    return [lindex $plan $row $column]
}

drc off
snap internal
load cap_array -silent
select top cell
erase *
box 0 0 0 0

# units: plate on m3, capm, its contact and top plate on m4
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        rect m3 [expr {$x - $rim}] [expr {$y - $rim}] [expr {$x + $unit + $rim}] [expr {$y + $unit + $rim}]
        rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $unit - 0.2}] [expr {$y + $unit - 0.2}]
        rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $unit - 0.195}] [expr {$y + $unit - 0.195}]
    }
}

# dummies: neighbouring plates joined on m3, tops strapped on m4 and tied down by via3
# Two gaps stay open, where ctop and x leave on the left and out at the bottom.
set open {{2 0 3 0} {0 2 0 3}}
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        if {[kind $row $column] ne "D"} continue
        foreach {next_row next_column} [list $row [expr {$column + 1}] [expr {$row + 1}] $column] {
            if {$next_row > 4 || $next_column > 4} continue
            if {[kind $next_row $next_column] ne "D"} continue
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            set middle_x [expr {$x + ($unit + $pitch) / 2.0}]
            set middle_y [expr {$y + ($unit + $pitch) / 2.0}]
            set gap [list $row $column $next_row $next_column]
            if {$next_row == $row} {
                if {[lsearch -exact $open $gap] < 0} {
                    rect m3 [expr {$x + $unit}] [expr {$y - $rim}] [expr {$x + $pitch}] [expr {$y + $unit + $rim}]
                    rect via3 [expr {$middle_x - 0.5}] [expr {$y + 4.5}] [expr {$middle_x + 0.5}] [expr {$y + 5.5}]
                }
                rect m4 [expr {$x + $unit - 0.2}] [expr {$y + 4}] [expr {$x + $pitch + 0.2}] [expr {$y + 6}]
            } else {
                if {[lsearch -exact $open $gap] >= 0} continue
                rect m3 [expr {$x - $rim}] [expr {$y + $unit}] [expr {$x + $unit + $rim}] [expr {$y + $pitch}]
                rect via3 [expr {$x + 4.5}] [expr {$middle_y - 0.5}] [expr {$x + 5.5}] [expr {$middle_y + 0.5}]
                rect m4 [expr {$x + 4}] [expr {$y + $unit - 0.2}] [expr {$x + 6}] [expr {$y + $pitch + 0.2}]
            }
        }
    }
}

# summing node x: Cf's top plate strapped to the Cs tops
set p $pitch
rect m4 [expr {2*$p + 4}] [expr {2*$p + 9.8}] [expr {2*$p + 6}] [expr {3*$p + 0.2}]
rect m4 [expr {2*$p + 4}] [expr {$p + 9.8}] [expr {2*$p + 6}] [expr {2*$p + 0.2}]
rect m4 [expr {$p + 9.8}] [expr {2*$p + 4}] [expr {2*$p + 0.2}] [expr {2*$p + 6}]
rect m4 [expr {2*$p + 9.8}] [expr {2*$p + 4}] [expr {3*$p + 0.2}] [expr {2*$p + 6}]
rect m4 [expr {2*$p + 9.8}] [expr {3*$p + 4}] [expr {3*$p + 0.2}] [expr {3*$p + 6}]

# x leaves on m4 above the ctop wire, not over it
rect m4 [expr {$p + 7}] [expr {2*$p + 9.8}] [expr {$p + 9}] [expr {2*$p + 14}]
rect m4 [expr {$edge + 1}] [expr {2*$p + 13}] [expr {$p + 9}] [expr {2*$p + 14}]

# ctop: the Cs plates joined on m3
rect m3 [expr {2*$p + 10}] [expr {3*$p + 1}] [expr {3*$p}] [expr {3*$p + 2}]
rect m3 [expr {3*$p + 1}] [expr {2*$p + 10}] [expr {3*$p + 2}] [expr {3*$p}]
rect m3 [expr {$p + 1}] [expr {2*$p + 10}] [expr {$p + 2}] [expr {2*$p + 12.5}]
rect m3 [expr {$edge + 1}] [expr {2*$p + 11.5}] [expr {2*$p + 2}] [expr {2*$p + 12.5}]
rect m3 [expr {2*$p + 1}] [expr {2*$p + 11.5}] [expr {2*$p + 2}] [expr {3*$p}]
rect m3 [expr {2*$p + 1}] [expr {$p + 10}] [expr {2*$p + 2}] [expr {$p + 12.5}]
rect m3 [expr {$p + 1}] [expr {$p + 11.5}] [expr {2*$p + 2}] [expr {$p + 12.5}]
rect m3 [expr {$p + 1}] [expr {$p + 11.5}] [expr {$p + 2}] [expr {2*$p}]

# out: Cf's plate down the channel between columns 2 and 3
rect m3 [expr {2*$p + 10}] [expr {2*$p + 1}] [expr {2*$p + 12.5}] [expr {2*$p + 2}]
rect m3 [expr {2*$p + 11.5}] [expr {$edge + 1}] [expr {2*$p + 12.5}] [expr {2*$p + 2}]

# vss tab on the left dummy column
rect m3 [expr {$edge + 1}] [expr {$p + 4}] 0 [expr {$p + 6}]

# shield: a grounded m5 plate over the whole array and the x lead, so that routing above cannot
# couple into the summing node. It lands on the m4 straps of the bottom and top dummy rows,
# beside their via3, and adds about 57 fF from x to vss.
rect m5 [expr {$edge + 1.2}] [expr {-$rim}] [expr {4*$p + $unit + $rim}] [expr {4*$p + $unit + $rim}]
foreach row {0 4} {
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $p + 13.4}]
        set y [expr {$row * $p + 4.4}]
        rect via4 $x $y [expr {$x + 1.2}] [expr {$y + 1.2}]
    }
}

# ports
pin ctop m3 $edge [expr {2*$p + 11.5}] [expr {$edge + 1}] [expr {2*$p + 12.5}] 1
pin x m4 $edge [expr {2*$p + 13}] [expr {$edge + 1}] [expr {2*$p + 14}] 2
pin out m3 [expr {2*$p + 11.5}] $edge [expr {2*$p + 12.5}] [expr {$edge + 1}] 3
pin vss m3 $edge [expr {$p + 4}] [expr {$edge + 1}] [expr {$p + 6}] 4

select top cell
file mkdir $out_dir
cd $out_dir
save cap_array
gds write cap_array
quit -noprompt
