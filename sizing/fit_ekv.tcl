#!/usr/bin/env tclsh
# EKV fit of pfet_01v8_lvt for the input-pair sizing script

set device sky130_fd_pr__pfet_01v8_lvt
set corner tt
set temperature 27
set width 10
set lengths {0.35 0.5 0.75 1.0 1.5 2.0}
set drain_voltages {0.4 0.65 0.9}
set source_voltage 1.15
set bulk_voltage 1.8
set gm_id_window {15.5 20.0}

# Second table with the bulk on the source, as the pair is now wired. Its window is
# wider because the sizing script sweeps the pair's width at a fixed current.
set source_bulk_window {11.0 18.0}

set options [dict create -out sizing/ekv_pfet_01v8_lvt_tt.tcl -rundir build/sizing/fit]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "fit_ekv: unknown option $key"
        exit 2
    }
    dict set options $key $value
}
set out_file [dict get $options -out]
set run_dir [dict get $options -rundir]
file mkdir $run_dir

set kelvin [expr {$temperature + 273.15}]
set ut [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]

proc instance {length vds {bulk b}} {
    set prefix [expr {$bulk eq "s" ? "xs" : "x"}]
    return "${prefix}_[string map {. p} $length]_[string map {. p} $vds]"
}

proc probe {length vds quantity {bulk b}} {
    global device
    return "@m.[instance $length $vds $bulk].m${device}\[$quantity\]"
}

# One deck for each bulk connection. Devices added to the bulk-on-vdd deck moved
# its fit in the fifth digit.
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
    puts stderr "fit_ekv: the sky130A kit is not under PDK_ROOT"
    exit 1
}
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set junction_area [format %.4g [expr {0.29 * $width}]]
set junction_perimeter [format %.4g [expr {2 * ($width + 0.29)}]]
foreach bulk {b s} name {fit fit_source_bulk} {
    set deck [list "* EKV fit sweep, $device, $corner" \
        ".lib $library $corner" \
        ".option num_threads=1" \
        ".temp $temperature" \
        "vs s 0 $source_voltage" \
        "vb b 0 $bulk_voltage" \
        "vg g 0 0"]
    set saved {}
    foreach vds $drain_voltages {
        set drain d[string map {. p} $vds]
        lappend deck "v$drain $drain 0 [expr {$source_voltage - $vds}]"
        foreach length $lengths {
            lappend deck "[instance $length $vds $bulk] $drain g s $bulk $device w=$width l=$length nf=1\
                ad=$junction_area as=$junction_area pd=$junction_perimeter ps=$junction_perimeter"
            foreach quantity {id gm cgg} {
                lappend saved [probe $length $vds $quantity $bulk]
            }
        }
    }
    set sweep_file [file normalize $run_dir/$name.dat]
    lappend deck ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $saved]" \
        "dc vg [expr {$source_voltage - 0.05}] 0 -0.005" \
        "wrdata $sweep_file [join $saved]" \
        ".endc" ".end"
    set handle [open $run_dir/$name.sp w]
    puts $handle [join $deck \n]
    close $handle

    if {[catch {exec ngspice -b $run_dir/$name.sp > $run_dir/$name.log 2>@1} message]} {
        puts stderr "fit_ekv: ngspice failed, see $run_dir/$name.log"
        exit 1
    }

    # Read the sweep
    set handle [open $sweep_file]
    set header [gets $handle]
    set rows($bulk) {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        lappend rows($bulk) $line
    }
    close $handle
    set header [lrange $header 1 end]
    foreach name $saved {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            puts stderr "fit_ekv: $name is missing from the sweep"
            exit 1
        }
        set index($name) [expr {$column + 1}]
    }
}

proc inversion_factor {ic} {
    return [expr {0.5 + sqrt(0.25 + $ic)}]
}

# For a given ispec, the best n is closed form: the log error of gm/ID is
# linear in log n.
proc gm_error {points n ispec} {
    global ut
    set error 0.0
    foreach point $points {
        lassign $point vsg id gm squares
        set ic [expr {$id / ($ispec * $squares)}]
        set model [expr {1.0 / ($n * $ut * [inversion_factor $ic])}]
        set error [expr {$error + log($model * $id / $gm) ** 2}]
    }
    return $error
}

# inversion coefficient, gm error in percent and threshold of one swept point
proc point_fit {point n ispec} {
    global ut
    lassign $point vsg id gm squares
    set ic [expr {$id / ($ispec * $squares)}]
    set model [expr {1.0 / ($n * $ut * [inversion_factor $ic])}]
    set error [expr {abs($model * $id / $gm - 1.0) * 100.0}]
    set threshold [expr {$vsg - 2.0 * $n * $ut * log(exp(sqrt($ic)) - 1.0)}]
    return [list $ic $error $threshold]
}

# golden-section search of ispec on a log scale for the least of a cost command
proc search_ispec {cost} {
    set low [expr {log(1e-10)}]
    set high [expr {log(1e-5)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set step 0} {$step < 80} {incr step} {
        set c [expr {$high - $ratio * ($high - $low)}]
        set d [expr {$low + $ratio * ($high - $low)}]
        if {[{*}$cost [expr {exp($c)}]] < [{*}$cost [expr {exp($d)}]]} {
            set high $d
        } else {
            set low $c
        }
    }
    return [expr {exp(($low + $high) / 2.0)}]
}

proc fit_ispec {points n} {
    return [search_ispec [list gm_error $points $n]]
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# n and ispec together, for the bulk-on-source table
proc best_n {points ispec} {
    global ut
    set sum 0.0
    foreach point $points {
        lassign $point vsg id gm squares
        set ic [expr {$id / ($ispec * $squares)}]
        set sum [expr {$sum + log($id / ($gm * $ut * [inversion_factor $ic]))}]
    }
    return [expr {exp($sum / [llength $points])}]
}

proc fit_n_ispec {points} {
    set ispec [search_ispec [list gm_error_best_n $points]]
    return [list [best_n $points $ispec] $ispec]
}

proc gm_error_best_n {points ispec} {
    return [gm_error $points [best_n $points $ispec] $ispec]
}

proc sweep_points {length bulk} {
    global width drain_voltages rows index source_voltage
    set squares [expr {double($width) / $length}]
    set all {}
    foreach vds $drain_voltages {
        foreach row $rows($bulk) {
            set vsg [expr {$source_voltage - [lindex $row 0]}]
            set id [expr {abs([lindex $row $index([probe $length $vds id $bulk])])}]
            set gm [lindex $row $index([probe $length $vds gm $bulk])]
            set cgg [lindex $row $index([probe $length $vds cgg $bulk])]
            if {$id <= 0 || $gm <= 0} continue
            lappend all [list $vsg $id $gm $squares $cgg $vds]
        }
    }
    return $all
}

proc peak_gm_over_id {points} {
    set peak 0.0
    foreach point $points {
        lassign $point vsg id gm
        set peak [expr {max($peak, $gm / $id)}]
    }
    return $peak
}

proc in_window {points window} {
    lassign $window low high
    set inside {}
    foreach point $points {
        lassign $point vsg id gm
        if {$gm / $id >= $low && $gm / $id <= $high} {
            lappend inside $point
        }
    }
    return $inside
}

# Fit each length
set results {}
foreach length $lengths {
    set area [expr {$width * $length * 1e-12}]
    set all [sweep_points $length b]

    # Slope factor from the weak-inversion limit of gm/ID
    set n [expr {1.0 / ($ut * [peak_gm_over_id $all])}]

    # Specific current over the design region only. Below it the kit's
    # gm/ID falls more slowly than EKV, so a wide window would skew ispec.
    lassign $gm_id_window low high
    set points {}
    foreach point $all {
        lassign $point vsg id gm
        if {$gm / $id >= $low && $gm / $id <= $high} {
            lappend points $point
        }
    }
    if {[llength $points] < 10} {
        puts stderr "fit_ekv: L = $length um has [llength $points] points in the gm/ID window"
        exit 1
    }
    set ispec [fit_ispec $points $n]

    set thresholds {}
    set gm_errors {}
    set areal {}
    foreach point $points {
        lassign [point_fit $point $n $ispec] ic gm_error threshold
        lappend gm_errors $gm_error
        lappend thresholds $threshold
        lappend areal [expr {[lindex $point 4] / $area}]
    }
    set vt0 [median $thresholds]

    # Gate capacitance per area. The model's cgg leaves out the overlap, about
    # 1.5% of it at L = 1.
    set cga [expr {[tcl::mathop::+ {*}$areal] / [llength $areal]}]
    set cga_spread [expr {max([tcl::mathfunc::max {*}$areal] / $cga - 1.0, 1.0 - [tcl::mathfunc::min {*}$areal] / $cga) * 100.0}]

    set ics {}
    foreach point $points {
        lassign $point vsg id gm squares
        lappend ics [expr {$id / ($ispec * $squares)}]
    }

    dict set results $length [dict create \
        n [format %.4f $n] \
        ispec [format %.4e $ispec] \
        vt0 [format %.4f $vt0] \
        cga [format %.4e $cga] \
        ic_range [list [format %.3g [tcl::mathfunc::min {*}$ics]] [format %.3g [tcl::mathfunc::max {*}$ics]]] \
        points [llength $points] \
        gm_error_max_pct [format %.1f [tcl::mathfunc::max {*}$gm_errors]] \
        cga_spread_pct [format %.1f $cga_spread]]
}

# Bulk on source. Over this wider window a single EKV curve needs its own n, larger
# than the weak-inversion slope factor n_slope, which the channel noise uses. The
# gate capacitance rises with the inversion level, so cga is a power of IC.
set source_results {}
foreach length $lengths {
    set area [expr {$width * $length * 1e-12}]
    set all [sweep_points $length s]
    set n_slope [expr {1.0 / ($ut * [peak_gm_over_id $all])}]
    set points [in_window $all $source_bulk_window]
    if {[llength $points] < 10} {
        puts stderr "fit_ekv: L = $length um, bulk on source, has [llength $points] points in the gm/ID window"
        exit 1
    }
    lassign [fit_n_ispec $points] n ispec

    set sums {0.0 0.0 0.0 0.0}
    set thresholds {}
    set gm_errors {}
    set ics {}
    foreach point $points {
        lassign [point_fit $point $n $ispec] ic gm_error threshold
        lappend gm_errors $gm_error
        lappend thresholds $threshold
        lappend ics $ic
        set cgg [lindex $point 4]
        lassign $sums sx sy sxx sxy
        set x [expr {log($ic)}]
        set y [expr {log($cgg / $area)}]
        set sums [list [expr {$sx + $x}] [expr {$sy + $y}] [expr {$sxx + $x * $x}] [expr {$sxy + $x * $y}]]
    }
    set count [llength $points]
    lassign $sums sx sy sxx sxy
    set exponent [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set cga [expr {exp(($sy - $exponent * $sx) / $count)}]
    set cga_errors {}
    foreach point $points ic $ics {
        lassign $point vsg id gm squares cgg
        lappend cga_errors [expr {abs($cga * $ic ** $exponent * $area / $cgg - 1.0) * 100.0}]
    }

    dict set source_results $length [dict create \
        n [format %.4f $n] \
        n_slope [format %.4f $n_slope] \
        ispec [format %.4e $ispec] \
        vt0 [format %.4f [median $thresholds]] \
        cga [format %.4e $cga] \
        cga_exponent [format %.4f $exponent] \
        ic_range [list [format %.3g [tcl::mathfunc::min {*}$ics]] [format %.3g [tcl::mathfunc::max {*}$ics]]] \
        points $count \
        gm_error_max_pct [format %.1f [tcl::mathfunc::max {*}$gm_errors]] \
        cga_error_max_pct [format %.1f [tcl::mathfunc::max {*}$cga_errors]]]
}

# Write the fit
set lines [list \
    "# Generated by sizing/fit_ekv.tcl from the kit's models. Do not edit; run make sizing-fit." \
    "" \
    "# Per length (um): n, ispec per square (A), vt0 as |VGS| (V) at the bias below, and" \
    "# cga, the gate capacitance cgg per gate area (F/m2), all over the gm/ID window (1/V)." \
    "# bulk_on_source has the bulk tied to the source. Its n and ispec are fitted together," \
    "# n_slope is the weak-inversion slope factor, and cgg per area is cga IC**cga_exponent." \
    "set ekv_fit {" \
    "    device $device" \
    "    corner $corner" \
    "    temp $temperature" \
    "    fit_width_um $width" \
    "    vsd {$drain_voltages}" \
    "    vs $source_voltage" \
    "    vb $bulk_voltage" \
    "    gm_id_window {$gm_id_window}" \
    "    lengths {"]
dict for {length values} $results {
    lappend lines "        $length {$values}"
}
lappend lines "    }" \
    "    bulk_on_source {" \
    "        gm_id_window {$source_bulk_window}" \
    "        lengths {"
dict for {length values} $source_results {
    lappend lines "            $length {$values}"
}
lappend lines "        }" "    }" "}"
set handle [open $out_file w]
puts $handle [join $lines \n]
close $handle

dict for {length values} $results {
    puts [format "L %-5s %s" $length $values]
}
dict for {length values} $source_results {
    puts [format "L %-5s bulk on source: %s" $length $values]
}
puts "wrote $out_file"
