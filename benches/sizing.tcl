#!/usr/bin/env tclsh
# Sizing bench: the noise script's gm and c_iss against one simulated pfet_01v8_lvt

set device sky130_fd_pr__pfet_01v8_lvt
set gate_voltage 0.45

proc fail {message} {
    puts stderr "sizing bench: $message"
    exit 1
}

# "name = number" lines, as both the script and our ngspice echo print them
proc read_figures {text names} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            return -code error "$name is missing"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            return -code error "$name is not a number: \"$value\""
        }
    }
    return $figures
}

proc error_pct {model simulated} {
    if {$simulated <= 0} {
        return -code error "simulated value $simulated is not positive"
    }
    return [expr {abs($model / $simulated - 1.0) * 100.0}]
}

proc main {} {
    global device gate_voltage env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set work $env(SIGNOFF_DIR)

    # Script's design
    if {[catch {exec tclsh sizing/noise_design.tcl -loop_pole 4e6 2>@1} output]} {
        fail "sizing script failed: $output"
    }
    if {[catch {read_figures $output {w_um l_um nf id_ua gm_ms ciss_pf vsd_v}} design]} {
        fail "sizing script output: $design"
    }
    dict with design {}
    set width [format %.3f $w_um]
    set junction_area [format %.4g [expr {0.29 * $width}]]
    set junction_perimeter [format %.4g [expr {2 * ($width + 0.29)}]]

    # One device at the design current, bulk on source as in the OTA, drain vsd_v below the source
    set probe "@m.xm1.m$device"
    set deck [list "* sizing bench: one input-pair device" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".option num_threads=1" \
        "vg g 0 $gate_voltage" \
        "ibias 0 s [expr {$id_ua * 1e-6}]" \
        "ed d x s 0 1" \
        "vx x 0 -$vsd_v" \
        "xm1 d g s s $device w=$width l=$l_um nf=$nf ad=$junction_area as=$junction_area pd=$junction_perimeter ps=$junction_perimeter" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let gm = $probe\[gm\]" \
        "let cgg = $probe\[cgg\]" \
        "let id = abs($probe\[id\])" \
        "let vsd = v(s) - v(d)" \
        "let vs = v(s)" \
        "echo sim_gm = \$&gm" \
        "echo sim_cgg = \$&cgg" \
        "echo sim_id = \$&id" \
        "echo sim_vsd = \$&vsd" \
        "echo sim_vs = \$&vs" \
        ".endc" \
        ".end"]
    set handle [open [file join $work sizing.sp] w]
    puts $handle [join $deck \n]
    close $handle

    if {[catch {exec ngspice -b [file join $work sizing.sp] > [file join $work sizing.log] 2>@1}]} {
        fail "ngspice failed, see [file join $work sizing.log]"
    }
    set handle [open [file join $work sizing.log]]
    set log [read $handle]
    close $handle
    if {[catch {read_figures $log {sim_gm sim_cgg sim_id sim_vsd sim_vs}} simulated]} {
        fail "simulation: $simulated"
    }

    # The operating point must be the one the script assumed
    set current [dict get $simulated sim_id]
    if {abs($current / ($id_ua * 1e-6) - 1.0) > 0.01} {
        fail "simulated drain current $current A is not the design's $id_ua uA"
    }
    puts stderr [format "sizing bench: vs %.3f V, vsd %.3f V, gm %.4g S (script %.4g), cgg %.4g F (script %.4g)" \
        [dict get $simulated sim_vs] [dict get $simulated sim_vsd] \
        [dict get $simulated sim_gm] [expr {$gm_ms * 1e-3}] \
        [dict get $simulated sim_cgg] [expr {$ciss_pf * 1e-12}]]

    if {[catch {
        set gm_error [error_pct [expr {$gm_ms * 1e-3}] [dict get $simulated sim_gm]]
        set ciss_error [error_pct [expr {$ciss_pf * 1e-12}] [dict get $simulated sim_cgg]]
    } message]} {
        fail $message
    }
    puts [format "gm_error_pct = %.2f" $gm_error]
    puts [format "ciss_error_pct = %.2f" $ciss_error]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main
}
