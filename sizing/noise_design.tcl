#!/usr/bin/env tclsh
# Noise design of the OTA input pair
#
# Method from "Structured Electronic Design: Noise Design of Input Stage MOS in
# Feedback Amplifiers" (A. J. M. Montagne), sections "Feedback amplifier MOS
# noise design equation", "Feasibility of the noise design", "From
# transconductance and capacitance to current and geometry" and "Example".
#
# By default the drain current and length are held and the width is swept for
# the least noise of the amplify phase, the folding sinks included. -method
# closed_form is the reference's own method, c_iss at its closed-form optimum and
# gm from the pair's budget.

namespace eval noise_design {
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
    variable here [file dirname [file normalize [info script]]]
    variable fit_file [file join $here ekv_pfet_01v8_lvt_tt.tcl]
    variable fits {}
    variable coefficient_names {alpha beta gamma delta epsilon}

    # Input pair of the amplify phase. The pair's flicker noise has its own line
    # in the noise budget, so kf is 0 here. cox follows from toxe = 4.23 nm and is
    # used only by the flicker term.
    variable defaults {
        method optimum
        fit ""
        cs 1e-12
        cf 0.2e-12
        fmin 100
        fmax 10e6
        budget 31e-6
        devices 2
        loop_pole 0
        kf 0
        af 1
        cox 8.16e-3
        gm_over_id 17.8
        current_max 0
        vsd 0.75
        finger_max 10e-6
        current 40e-6
        length 1e-6
        cp 20e-15
        sink_gm 0.659e-3
        sink_gamma 2.18
        sink_corner 125e3
        sink_af 0.84
    }

    # current is about half the tail. At the same current a shorter pair is quieter
    # (pair and sinks 40 uV at 0.5 um against 49 uV at 1 um, 4 MHz loop pole),
    # but its flicker noise and matching, which are not weighed here, are worse.
    #
    # cp is the summing node's capacitance to fixed nodes without the pair: 9.6 fF
    # of the extracted capacitor array, 7.3 fF of the reset switch and its dummy in
    # phi2 (ngspice AC at tt) and the 3 fF wire estimate of the switches.
    #
    # The sinks' figures come from one nfet_01v8, 64/4 with nf = 16, at 59 uA and
    # VDS = 0.3 V (ngspice op and .noise at tt, 27 C). Its drain noise from 100 Hz
    # to 10 MHz fits 4kT sink_gamma sink_gm (1 + (sink_corner/f)**sink_af) within 0.3%.

    variable closed_form_only {budget devices gm_over_id current_max alpha beta gamma delta epsilon}
    variable optimum_only {current length cp sink_gm sink_gamma sink_corner sink_af}
}

proc noise_design::fail {message} {
    return -code error -errorcode {NOISE_DESIGN} $message
}

proc noise_design::require_number {name value {minimum 0} {strict 0}} {
    if {![string is double -strict $value]} {
        fail "$name is not a number: \"$value\""
    }
    if {$strict && $value <= $minimum} {
        fail "$name must be above $minimum: $value"
    }
    if {$value < $minimum} {
        fail "$name must not be negative: $value"
    }
    return $value
}

proc noise_design::read_case {path} {
    if {![file readable $path]} {
        fail "cannot read case file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 2} {
            fail "case file $path: expected \"key value\", got \"$line\""
        }
        dict set result {*}$line
    }
    return $result
}

# Options and case files merged over the defaults. A case file holds "key
# value" lines. Giving any of alpha to epsilon replaces the derived
# coefficients, and then all five must be given.
proc noise_design::parameters {arguments} {
    variable defaults
    variable coefficient_names
    set given {}
    if {[llength $arguments] % 2} {
        fail "options come in pairs: -key value"
    }
    foreach {key value} $arguments {
        if {$key eq "-case"} {
            set given [dict merge $given [read_case $value]]
        } elseif {[string index $key 0] eq "-"} {
            dict set given [string range $key 1 end] $value
        } else {
            fail "unexpected argument \"$key\""
        }
    }
    set params $defaults
    dict for {key value} $given {
        if {![dict exists $defaults $key] && $key ni $coefficient_names} {
            fail "unknown parameter \"$key\""
        }
        dict set params $key $value
    }

    foreach key {cs cf fmin fmax budget gm_over_id vsd finger_max cox current length sink_af} {
        require_number $key [dict get $params $key] 0 1
    }
    foreach key {loop_pole kf af current_max cp sink_gm sink_gamma sink_corner} {
        require_number $key [dict get $params $key]
    }
    set devices [dict get $params devices]
    if {![string is integer -strict $devices] || $devices < 1} {
        fail "devices must be a whole number of at least 1: \"$devices\""
    }
    if {[dict get $params fmin] >= [dict get $params fmax]} {
        fail "fmin must be below fmax"
    }

    set present {}
    foreach name $coefficient_names {
        if {[dict exists $given $name]} {
            lappend present $name
        }
    }
    if {[llength $present]} {
        foreach name $coefficient_names {
            if {$name ni $present} {
                fail "coefficient $name is missing (give all of $coefficient_names or none)"
            }
            require_number "coefficient $name" [dict get $params $name]
        }
    }

    variable closed_form_only
    variable optimum_only
    set method [dict get $params method]
    if {$method eq "optimum"} {
        set foreign $closed_form_only
    } elseif {$method eq "closed_form"} {
        set foreign $optimum_only
    } else {
        fail "method must be optimum or closed_form: \"$method\""
    }
    foreach key [dict keys $given] {
        if {$key in $foreign} {
            fail "$key does not apply to the $method method"
        }
    }
    return $params
}

# EKV fit, linear in L between the fitted lengths. An empty path is the
# committed fit.
proc noise_design::use_fit {path} {
    variable here
    variable fit_file
    if {$path eq ""} {
        set path [file join $here ekv_pfet_01v8_lvt_tt.tcl]
    }
    set fit_file [file normalize $path]
}

proc noise_design::load_fit {} {
    variable fit_file
    variable fits
    if {[dict exists $fits $fit_file]} {
        return [dict get $fits $fit_file]
    }
    if {![file readable $fit_file]} {
        fail "EKV fit $fit_file is missing; run make sizing-fit"
    }
    if {[namespace exists ::noise_design::loaded]} {
        namespace delete ::noise_design::loaded
    }
    namespace eval ::noise_design::loaded [list source $fit_file]
    if {![info exists ::noise_design::loaded::ekv_fit]} {
        fail "EKV fit $fit_file sets no ekv_fit"
    }
    set fit $::noise_design::loaded::ekv_fit
    dict set fits $fit_file $fit
    return $fit
}

# Keys interpolated in each table. The bulk-on-source table also gives its
# fitted inversion levels, of which the overlap of the two lengths is kept.
proc noise_design::ekv_at {length_um {bulk_on_source 0}} {
    if {$bulk_on_source} {
        if {[catch {dict get [load_fit] bulk_on_source lengths} table]} {
            fail "the EKV fit has no bulk_on_source table; run make sizing-fit"
        }
        set keys {n n_slope ispec vt0 cga cga_exponent}
    } else {
        set table [dict get [load_fit] lengths]
        set keys {n ispec vt0 cga}
    }
    set lengths [lsort -real [dict keys $table]]
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]
    if {$length_um < $shortest || $length_um > $longest} {
        fail [format "L = %.3f um is outside the fitted lengths (%s to %s um)" $length_um $shortest $longest]
    }
    foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
        if {$length_um <= $high} break
    }
    set share [expr {($length_um - $low) / ($high - $low)}]
    set result {}
    foreach key $keys {
        if {![dict exists $table $low $key] || ![dict exists $table $high $key]} {
            fail "the EKV fit has no $key at L = $low or $high um"
        }
        set a [dict get $table $low $key]
        set b [dict get $table $high $key]
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            fail "the EKV fit's $key at L = $low or $high um is not a number"
        }
        dict set result $key [expr {$a + $share * ($b - $a)}]
    }
    if {$bulk_on_source} {
        lassign [dict get $table $low ic_range] low_min low_max
        lassign [dict get $table $high ic_range] high_min high_max
        dict set result ic_range [list [expr {max($low_min, $high_min)}] [expr {min($low_max, $high_max)}]]
    }
    return $result
}

proc noise_design::thermal_voltage {} {
    variable boltzmann
    variable electron
    return [expr {$boltzmann * ([dict get [load_fit] temp] + 273.15) / $electron}]
}

proc noise_design::ic_from_gm_over_id {gm_over_id n} {
    set ratio [expr {1.0 / ($n * [thermal_voltage] * $gm_over_id)}]
    if {$ratio <= 1.0} {
        fail [format "gm/ID = %.2f /V is above the weak-inversion limit 1/(n UT) = %.2f /V" \
            $gm_over_id [expr {1.0 / ($n * [thermal_voltage])}]]
    }
    return [expr {($ratio - 0.5) ** 2 - 0.25}]
}

proc noise_design::gm_over_id_at {ic n} {
    return [expr {1.0 / ($n * [thermal_voltage] * (0.5 + sqrt(0.25 + $ic)))}]
}

# Channel noise factor Gamma, between 1/2 in weak and 2/3 in strong inversion
proc noise_design::channel_gamma {ic} {
    set charge [expr {(sqrt(1.0 + 4.0 * $ic) - 1.0) / 2.0}]
    return [expr {(0.5 + 2.0 * $charge / 3.0) / (1.0 + $charge)}]
}

# Integral over the band of f**power |W(f)|**2, W being an optional first-order
# closed-loop roll-off. Flat band is closed form; a roll-off is integrated on a
# fixed logarithmic grid.
proc noise_design::band_integral {params power} {
    set fmin [dict get $params fmin]
    set fmax [dict get $params fmax]
    set pole [dict get $params loop_pole]
    if {$pole == 0} {
        if {$power == -1} {
            return [expr {log($fmax / $fmin)}]
        }
        return [expr {($fmax ** ($power + 1) - $fmin ** ($power + 1)) / ($power + 1)}]
    }
    set steps 4000
    set span [expr {log($fmax / $fmin)}]
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$fmin * exp($span * $k / $steps)}]
        set weight [expr {($k == 0 || $k == $steps) ? 1 : (($k % 2) ? 4 : 2)}]
        set sum [expr {$sum + $weight * $f * $f ** $power / (1.0 + ($f / $pole) ** 2)}]
    }
    return [expr {$sum * $span / $steps / 3.0}]
}

# Coefficients of the pair, referred to the channel input (|W|**2 carries
# (Cf/Cs)**2). n_gamma is n Gamma of the channel noise 4kT n Gamma gm, and
# chi_per_cox is chi/C_OX of the flicker term.
proc noise_design::coefficients {params n_gamma chi_per_cox} {
    variable boltzmann
    set cs [dict get $params cs]
    set cf [dict get $params cf]
    set kelvin [expr {[dict get [load_fit] temp] + 273.15}]
    set scale [expr {[dict get $params devices] * ($cf / $cs) ** 2}]
    set thermal [expr {4.0 * $boltzmann * $kelvin * $n_gamma * [band_integral $params 0]}]
    set flicker 0.0
    if {[dict get $params kf] > 0} {
        set flicker [expr {[dict get $params kf] * $chi_per_cox * [band_integral $params [expr {-[dict get $params af]}]]}]
    }
    return [dict create \
        alpha [expr {$scale * $flicker * (($cs + $cf) / $cf) ** 2}] \
        beta [expr {$scale * $thermal * (($cs + $cf) / $cf) ** 2}] \
        gamma [expr {$scale * 2.0 * $thermal * ($cs + $cf) / $cf ** 2}] \
        delta [expr {$scale * $thermal / $cf ** 2}] \
        epsilon 0.0]
}

# c_iss for the lowest noise at a given transit frequency
proc noise_design::optimum_ciss {coefficients {ft 0}} {
    dict with coefficients {}
    if {$delta <= 0} {
        fail "coefficient delta must be above zero to place c_iss"
    }
    return [expr {sqrt((2.0 * acos(-1) * $ft * $alpha + $beta) / $delta)}]
}

# Lowest gm that meets the budget (rms, referred like the coefficients)
proc noise_design::required_gm {coefficients budget ciss} {
    dict with coefficients {}
    set allowed [expr {$budget ** 2}]
    if {$epsilon >= $allowed} {
        fail [format "infeasible: epsilon = %.4g V2 is not below the budget squared, %.4g V2" $epsilon $allowed]
    }
    set floor [expr {$alpha / ($allowed - $epsilon)}]
    if {$ciss <= $floor} {
        fail [format "infeasible: c_iss = %.4g F is not above alpha over the budget left by epsilon, %.4g F" $ciss $floor]
    }
    return [expr {$ciss * ($beta + $gamma * $ciss + $delta * $ciss ** 2) / (($allowed - $epsilon) * $ciss - $alpha)}]
}

# W and L (m) from gm and c_iss, with c_iss = a W L and gm = d W/L, where d
# follows from the inversion coefficient. a and d depend on L, so iterate.
proc noise_design::geometry {gm ciss gm_over_id} {
    set length 1e-6
    for {set step 0} {$step < 100} {incr step} {
        set ekv [ekv_at [expr {$length * 1e6}]]
        set ic [ic_from_gm_over_id $gm_over_id [dict get $ekv n]]
        set a [dict get $ekv cga]
        set d [expr {$gm_over_id * $ic * [dict get $ekv ispec]}]
        set width [expr {sqrt($gm * $ciss / ($a * $d))}]
        set next [expr {sqrt($d * $ciss / ($a * $gm))}]
        if {abs($next - $length) < 1e-12} {
            set length $next
            break
        }
        set length $next
    }
    return [list $width $length $ic $ekv]
}

proc noise_design::check_vsd {params} {
    set fitted [dict get [load_fit] vsd]
    set vsd [dict get $params vsd]
    if {$vsd < [tcl::mathfunc::min {*}$fitted] || $vsd > [tcl::mathfunc::max {*}$fitted]} {
        fail "vsd = $vsd V is outside the fitted range ([join $fitted {, }] V)"
    }
}

proc noise_design::design {params} {
    variable coefficient_names
    use_fit [dict get $params fit]
    check_vsd $params
    set given [dict exists $params alpha]
    set gm_over_id [dict get $params gm_over_id]
    set ut [thermal_voltage]

    # Coefficients depend on n Gamma, and so on the inversion level and L
    set ekv [ekv_at 1.0]
    set ic [ic_from_gm_over_id $gm_over_id [dict get $ekv n]]
    set ft [expr {$gm_over_id * $ic * [dict get $ekv ispec] / (2.0 * acos(-1) * [dict get $ekv cga] * 1e-12)}]
    for {set pass 0} {$pass < 20} {incr pass} {
        if {$given} {
            set coefficients [dict filter $params key {*}$coefficient_names]
        } else {
            set n_gamma [expr {[dict get $ekv n] * [channel_gamma $ic]}]
            set chi_per_cox [expr {[dict get $ekv cga] / [dict get $params cox] ** 2}]
            set coefficients [coefficients $params $n_gamma $chi_per_cox]
        }
        set ciss [optimum_ciss $coefficients $ft]
        set gm [required_gm $coefficients [dict get $params budget] $ciss]
        lassign [geometry $gm $ciss $gm_over_id] width length ic ekv
        set ft [expr {$gm / (2.0 * acos(-1) * $ciss)}]
    }

    # Fingers of equal width, an even count for a common-centroid pair
    set finger_max [dict get $params finger_max]
    set fingers [expr {2 * int(ceil($width / (2.0 * $finger_max)))}]
    set finger [expr {round($width / $fingers / 5e-9) * 5e-9}]
    set width [expr {$finger * $fingers}]
    set length [expr {round($length / 5e-9) * 5e-9}]
    set ekv [ekv_at [expr {$length * 1e6}]]

    # Model values at the rounded geometry and the design current
    set current [expr {$gm / $gm_over_id}]
    set ic [expr {$current / ([dict get $ekv ispec] * $width / $length)}]
    set gm [expr {$current * [gm_over_id_at $ic [dict get $ekv n]]}]
    set ciss [expr {[dict get $ekv cga] * $width * $length}]
    set vsg [expr {[dict get $ekv vt0] + 2.0 * [dict get $ekv n] * $ut * log(exp(sqrt($ic)) - 1.0)}]

    set current_max [dict get $params current_max]
    if {$current_max > 0 && $current > $current_max} {
        fail [format "infeasible: the drain current %.1f uA exceeds current_max %.1f uA; raise gm_over_id or the budget" \
            [expr {$current * 1e6}] [expr {$current_max * 1e6}]]
    }

    return [dict create \
        alpha [dict get $coefficients alpha] \
        beta [dict get $coefficients beta] \
        gamma [dict get $coefficients gamma] \
        delta [dict get $coefficients delta] \
        epsilon [dict get $coefficients epsilon] \
        ciss $ciss gm $gm current $current ic $ic \
        width $width length $length fingers $fingers finger $finger \
        vsg $vsg vsd [dict get $params vsd] ft $ft]
}

# One device of the pair at the given width, bulk on source
proc noise_design::pair_at {params width} {
    set length [dict get $params length]
    set current [dict get $params current]
    set ekv [ekv_at [expr {$length * 1e6}] 1]
    set ic [expr {$current * $length / ([dict get $ekv ispec] * $width)}]
    set gm [expr {$current * [gm_over_id_at $ic [dict get $ekv n]]}]
    set ciss [expr {[dict get $ekv cga] * $ic ** [dict get $ekv cga_exponent] * $width * $length}]
    set inversion [expr {log(exp(sqrt($ic)) - 1.0)}]
    return [dict create width $width length $length current $current ic $ic gm $gm ciss $ciss \
        n_gamma [expr {[dict get $ekv n_slope] * [channel_gamma $ic]}] \
        vsg [expr {[dict get $ekv vt0] + 2.0 * [dict get $ekv n] * [thermal_voltage] * $inversion}]]
}

# Band integrals that do not depend on the pair
proc noise_design::bands {params} {
    set sink_af [dict get $params sink_af]
    return [dict create \
        white [band_integral $params 0] \
        pair_flicker [band_integral $params [expr {-[dict get $params af]}]] \
        sink_flicker [expr {[dict get $params sink_corner] ** $sink_af * [band_integral $params [expr {-$sink_af}]]}]]
}

# Noise of the amplify phase referred to the channel input (V2)
#
# The pair's bulk is on its common source, which the tail leaves floating, so
# c_iss hangs from that node and not from a fixed one. cgd is only about 4 fF of
# overlap at 200 um, and the folding nodes are taken as fixed. The drain noise of
# the device on the summing node then sees Cs + Cf + Cp + c_iss, the other
# device's sees Cs + Cf + Cp, and a difference current at the folding nodes, as
# from the sinks, sees Cs + Cf + Cp + c_iss/2. The tail's noise also reaches x
# through c_iss/2. By hand it is under 1% of the power at this size, so it is
# left out.
proc noise_design::amplify_noise {params bands pair} {
    variable boltzmann
    dict with pair {}
    set cs [dict get $params cs]
    set fixed [expr {$cs + [dict get $params cf] + [dict get $params cp]}]
    set kt4 [expr {4.0 * $boltzmann * ([dict get [load_fit] temp] + 273.15)}]

    # Pair
    set density [expr {$kt4 * $n_gamma / $gm * [dict get $bands white]}]
    if {[dict get $params kf] > 0} {
        set cox [dict get $params cox]
        set density [expr {$density + [dict get $params kf] / ($cox ** 2 * $width * $length) * [dict get $bands pair_flicker]}]
    }
    set pair_noise [expr {$density * (($fixed + $ciss) ** 2 + $fixed ** 2) / $cs ** 2}]

    # Folding sinks, both
    set sink_current [expr {2.0 * $kt4 * [dict get $params sink_gamma] * [dict get $params sink_gm] \
        * ([dict get $bands white] + [dict get $bands sink_flicker])}]
    set sink_noise [expr {$sink_current / $gm ** 2 * (($fixed + $ciss / 2.0) / $cs) ** 2}]

    return [dict create pair_noise $pair_noise sink_noise $sink_noise noise [expr {$pair_noise + $sink_noise}]]
}

# Width of least noise inside the fitted inversion levels: a logarithmic grid,
# then a golden section between the best point's neighbours
proc noise_design::optimum_width {params bands} {
    set length [dict get $params length]
    set current [dict get $params current]
    set ekv [ekv_at [expr {$length * 1e6}] 1]
    lassign [dict get $ekv ic_range] ic_low ic_high
    set narrow [expr {log($current * $length / ([dict get $ekv ispec] * $ic_high))}]
    set wide [expr {log($current * $length / ([dict get $ekv ispec] * $ic_low))}]

    set steps 200
    set best 0
    for {set k 0} {$k <= $steps} {incr k} {
        set width [expr {exp($narrow + ($wide - $narrow) * $k / $steps)}]
        set noise [dict get [amplify_noise $params $bands [pair_at $params $width]] noise]
        if {$k == 0 || $noise < $least} {
            set least $noise
            set best $k
        }
    }
    if {$best == 0 || $best == $steps} {
        set ic [expr {$best == 0 ? $ic_high : $ic_low}]
        fail [format "the least noise lies at the edge of the fitted inversion levels (IC = %.3g at L = %.3f um)" \
            $ic [expr {$length * 1e6}]]
    }

    set step [expr {($wide - $narrow) / $steps}]
    set low [expr {$narrow + ($best - 1) * $step}]
    set high [expr {$narrow + ($best + 1) * $step}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set pass 0} {$pass < 60} {incr pass} {
        set c [expr {$high - $ratio * ($high - $low)}]
        set d [expr {$low + $ratio * ($high - $low)}]
        set noise_c [dict get [amplify_noise $params $bands [pair_at $params [expr {exp($c)}]]] noise]
        set noise_d [dict get [amplify_noise $params $bands [pair_at $params [expr {exp($d)}]]] noise]
        if {$noise_c < $noise_d} {
            set high $d
        } else {
            set low $c
        }
    }
    return [expr {exp(($low + $high) / 2.0)}]
}

proc noise_design::optimum {params} {
    use_fit [dict get $params fit]
    check_vsd $params
    set bands [bands $params]
    set width [optimum_width $params $bands]

    # Fingers as in the closed form, then the model at the drawn geometry
    set finger_max [dict get $params finger_max]
    set fingers [expr {2 * int(ceil($width / (2.0 * $finger_max)))}]
    set finger [expr {round($width / $fingers / 5e-9) * 5e-9}]
    dict set params length [expr {round([dict get $params length] / 5e-9) * 5e-9}]
    set pair [pair_at $params [expr {$finger * $fingers}]]
    set noise [amplify_noise $params $bands $pair]

    set fixed [expr {[dict get $params cs] + [dict get $params cf] + [dict get $params cp]}]
    return [dict merge $pair $noise [dict create \
        fingers $fingers finger $finger vsd [dict get $params vsd] \
        ft [expr {[dict get $pair gm] / (2.0 * acos(-1) * [dict get $pair ciss])}] \
        summing [expr {$fixed + [dict get $pair ciss] / 2.0}]]]
}

proc noise_design::report {params result} {
    set fit [load_fit]
    set closed_form [expr {[dict get $params method] eq "closed_form"}]
    if {$closed_form} {
        set lines [list "# input pair: [dict get $fit device], [dict get $fit corner], [dict get $fit temp] C,\
            [dict get $params budget] V rms over [dict get $params fmin] to [dict get $params fmax] Hz"]
        foreach name {alpha beta gamma delta epsilon} {
            lappend lines [format "%s = %.5g" $name [dict get $result $name]]
        }
    } else {
        set lines [list "# input pair: [dict get $fit device], [dict get $fit corner], [dict get $fit temp] C,\
            bulk on source, least noise over [dict get $params fmin] to [dict get $params fmax] Hz"]
    }
    dict with result {}
    lappend lines \
        [format "w_um = %.3f" [expr {$width * 1e6}]] \
        [format "l_um = %.3f" [expr {$length * 1e6}]] \
        [format "nf = %d" $fingers] \
        [format "finger_w_um = %.3f" [expr {$finger * 1e6}]] \
        [format "id_ua = %.2f" [expr {$current * 1e6}]] \
        [format "gm_ms = %.4f" [expr {$gm * 1e3}]] \
        [format "ciss_pf = %.4f" [expr {$ciss * 1e12}]] \
        [format "gm_over_id = %.2f" [expr {$gm / $current}]] \
        [format "ic = %.3f" $ic] \
        [format "ft_mhz = %.1f" [expr {$ft * 1e-6}]] \
        [format "vsg_v = %.3f" $vsg] \
        [format "vsd_v = %.3f" $vsd]
    if {!$closed_form} {
        lappend lines \
            [format "summing_pf = %.4f" [expr {$summing * 1e12}]] \
            [format "n_gamma = %.3f" $n_gamma] \
            [format "pair_uv = %.2f" [expr {sqrt($pair_noise) * 1e6}]] \
            [format "sinks_uv = %.2f" [expr {sqrt($sink_noise) * 1e6}]] \
            [format "noise_uv = %.2f" [expr {sqrt($noise) * 1e6}]]
    }
    return [join $lines \n]
}

proc noise_design::main {arguments} {
    if {[catch {
        set params [parameters $arguments]
        if {[dict get $params method] eq "closed_form"} {
            set result [design $params]
        } else {
            set result [optimum $params]
        }
        set text [report $params $result]
    } message options]} {
        if {[dict get $options -errorcode] eq "NOISE_DESIGN"} {
            puts stderr "noise_design: $message"
            return 1
        }
        return -options $options $message
    }
    puts $text
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [noise_design::main $::argv]
}
