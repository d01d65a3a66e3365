#!/usr/bin/env tclsh
# Tests of sizing/noise_design.tcl and the parsing of benches/sizing.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
source [file join $root sizing noise_design.tcl]
source [file join $root benches sizing.tcl]

# Runs the script, returns {exit_code output}
proc run_script {args} {
    global root
    set code [catch {exec tclsh [file join $root sizing noise_design.tcl] {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [expr {$status eq "" ? 1 : $status}] $output]
    }
    return [list 0 $output]
}

proc within {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) <= $tolerance}]
}

# Optimum c_iss
test optimum-1 {flicker ignored, the optimum is Cs + Cf = 1.2 pF} -body {
    set params [noise_design::parameters {-cs 1e-12 -cf 0.2e-12 -kf 0}]
    set coefficients [noise_design::coefficients $params 0.75 0.0]
    within [noise_design::optimum_ciss $coefficients 1e8] 1.2e-12 0.01
} -result 1

test optimum-2 {the optimum follows Cs + Cf, here 2 pF + 0.5 pF} -body {
    set params [noise_design::parameters {-cs 2e-12 -cf 0.5e-12}]
    set coefficients [noise_design::coefficients $params 0.75 0.0]
    within [noise_design::optimum_ciss $coefficients] 2.5e-12 0.01
} -result 1

test optimum-3 {the closed-form run puts c_iss at 1.2 pF} -body {
    lassign [run_script -method closed_form] code output
    set figures [read_figures $output {ciss_pf gm_ms id_ua w_um l_um nf}]
    list $code [within [dict get $figures ciss_pf] 1.2 0.02]
} -result {0 1}

# Known answers for gm
#
# Pair, flat band, flicker ignored, n Gamma = 0.75, 27 C, c_iss = 1.2 pF:
#   4kT n Gamma = 4 * 1.380649e-23 * 300.15 * 0.75 = 1.24320e-20 V2 S/Hz
#   two devices, gain to the input ((Cs + Cf + c_iss)/Cs)**2 = 2.4**2 = 5.76
#   2 * 1.24320e-20 * 5.76 * (10e6 - 100) = 1.43215e-12 V2 S
#   gm = 1.43215e-12 / (31e-6)**2 = 1.43215e-12 / 9.61e-10 = 1.49027e-3 S
test gm-1 {pair budget of 31 uV over 100 Hz to 10 MHz} -body {
    set params [noise_design::parameters {}]
    set coefficients [noise_design::coefficients $params 0.75 0.0]
    within [noise_design::required_gm $coefficients 31e-6 1.2e-12] 1.49027e-3 0.001
} -result 1

# All five terms, c_iss = 1 pF, budget 10 uV:
#   c (beta + gamma c + delta c**2) = 1e-12 * (1e-15 + 1e-15 + 1e-15) = 3e-27
#   (budget**2 - epsilon) c - alpha = (1e-10 - 1e-11) * 1e-12 - 1e-24 = 8.9e-23
#   gm = 3e-27 / 8.9e-23 = 3.37079e-5 S
test gm-2 {every coefficient in play} -body {
    set coefficients {alpha 1e-24 beta 1e-15 gamma 1e-3 delta 1e9 epsilon 1e-11}
    within [noise_design::required_gm $coefficients 10e-6 1e-12] 3.37079e-5 0.0001
} -result 1

test gm-3 {given coefficients reproduce the derived design} -body {
    lassign [run_script -method closed_form] code derived
    lassign [run_script -method closed_form -case [file join $cases given_coefficients.txt]] code given
    set a [read_figures $derived {gm_ms}]
    set b [read_figures $given {gm_ms}]
    list $code [within [dict get $b gm_ms] [dict get $a gm_ms] 0.001]
} -result {0 1}

# Known answers for the closed-form pair, from its run (-loop_pole 4e6) and its printed
# coefficients beta = 1.6789e-13, gamma = 0.27981, delta = 1.1659e11 (alpha = epsilon = 0):
#   c_iss = sqrt(beta / delta) = 1.2000e-12 F
#   gm = (beta + gamma c + delta c**2) / budget**2 = 6.7155e-13 / 9.61e-10 = 0.69880 mS
#   ID = gm / (gm/ID) = 0.69880e-3 / 17.8 = 39.26 uA
# The fit at L = 0.97 um (88% of the way from 0.75 to 1.0): n = 1.30354, ispec = 5.10562e-8 A,
# cga = 1.83990e-3 F/m2, vt0 = 0.52702 V; UT = 25.865 mV at 27 C.
#   IC = (1/(n UT gm/ID) - 0.5)**2 - 0.25 = (1.66625 - 0.5)**2 - 0.25 = 1.11014
#   W L = c_iss / cga = 652.2 um2, W/L = gm / (gm/ID IC ispec) = 692.6
#   W = sqrt(652.2 * 692.6) = 672.1 um, L = sqrt(652.2 / 692.6) = 0.970 um
#   VSG = vt0 + 2 n UT ln(exp(sqrt(IC)) - 1) = 0.52702 + 0.06743 * 0.62487 = 0.569 V
proc design_figures {} {
    lassign [run_script -method closed_form -loop_pole 4e6] code output
    if {$code} {
        return -code error $output
    }
    return [read_figures $output {w_um l_um id_ua gm_ms vsg_v}]
}

test final-1 {drain current} -body {
    within [dict get [design_figures] id_ua] 39.26 0.005
} -result 1

test final-2 {transconductance at the rounded geometry} -body {
    within [dict get [design_figures] gm_ms] 0.6988 0.005
} -result 1

test final-3 {width and length} -body {
    set figures [design_figures]
    list [within [dict get $figures w_um] 672.1 0.005] [within [dict get $figures l_um] 0.970 0.005]
} -result {1 1}

test final-4 {source-gate voltage, a positive magnitude} -body {
    within [dict get [design_figures] vsg_v] 0.569 0.005
} -result 1

# Closed-loop weighting: the integral of 1/(1 + (f/fp)**2) over the band is
# fp (atan(fmax/fp) - atan(fmin/fp)) = 4e6 * (1.190290 - 0.000025) = 4.76106e6 Hz
test band-1 {a 4 MHz roll-off integrates to 4.761 MHz} -body {
    set params [noise_design::parameters {-loop_pole 4e6}]
    within [noise_design::band_integral $params 0] 4.76106e6 0.001
} -result 1

# Noise at a given pair, flat band, Cs = 1 pF and C0 = Cs + Cf = 1.2 pF, a pair device
# of gm = 1 mS and c_iss = 1 pF, 4kT = 1.65761e-20 J at 27 C:
#   pair: 4kT * 1 / 1e-3 * (10e6 - 100) * ((C0 + c_iss)**2 + C0**2) / Cs**2
#         = 1.65759e-10 * (4.84 + 1.44) = 1.04097e-9 V2
#   sinks of 1 mS, factor 1: 2 * 4kT * 1e-3 * (10e6 - 100) / gm**2 * ((C0 + c_iss/2) / Cs)**2
#         = 3.31518e-10 * 1.7**2 = 9.58087e-10 V2
# With flicker only in the pair (kf = 1e-24, af = 1, cox = 8.16e-3 F/m2, W L = 100 um2):
#   kf / (cox**2 W L) * ln(1e5) * 6.28 = 1.50182e-10 * 11.5129 * 6.28 = 1.08584e-8 V2
# and the sinks' corner at 100 kHz with af = 1 adds 1e5 * ln(1e5) Hz to their band:
#   9.58087e-10 * (9999900 + 1151293) / 9999900 = 1.06839e-9 V2
proc noise_at {options pair} {
    set params [noise_design::parameters [list -cp 0 -sink_gm 1e-3 -sink_gamma 1 -sink_corner 0 {*}$options]]
    return [noise_design::amplify_noise $params [noise_design::bands $params] $pair]
}

test noise-1 {thermal noise of the pair and of the sinks} -body {
    set noise [noise_at {} {width 100e-6 length 1e-6 gm 1e-3 ciss 1e-12 n_gamma 1}]
    list [within [dict get $noise pair_noise] 1.04097e-9 0.0001] [within [dict get $noise sink_noise] 9.58087e-10 0.0001]
} -result {1 1}

test noise-2 {flicker of the pair and of the sinks} -body {
    set noise [noise_at {-kf 1e-24 -sink_corner 1e5 -sink_af 1} {width 100e-6 length 1e-6 gm 1e-3 ciss 1e-12 n_gamma 0}]
    list [within [dict get $noise pair_noise] 1.08584e-8 0.0001] [within [dict get $noise sink_noise] 1.06839e-9 0.0001]
} -result {1 1}

# Least noise at a fixed current
#
# Sinks alone, with the toy fit (n = 1.5, ispec = 0.1 uA a square, cga = 4 fF/um2 at
# every IC, no channel noise). With s = 0.5 + sqrt(0.25 + IC), IC = s (s - 1),
# gm = ID / (n UT s) and c_iss = K / IC, where K = cga ID L**2 / ispec = 1.6 pF.
# The sinks' noise goes as (s C0 + K / (2 (s - 1)))**2 with C0 = Cs + Cf + Cp
# = 1.25 pF, which is least at s = 1 + sqrt(K / (2 C0)) = 1.8:
#   IC = 1.44, W = ID L / (ispec IC) = 277.78 um, 28 fingers of 9.920 um = 277.76 um
#   gm = 40e-6 / (1.5 * 25.865e-3 * 1.8) = 0.57276 mS, c_iss = 1.6 / 1.44 = 1.1110 pF
#   2 * 4kT * 2 * 1e-3 * (10e6 - 100) = 6.63036e-16 A2, over gm**2 = 2.02108e-9 V2
#   times ((C0 + c_iss/2) / Cs)**2 = 1.80552**2 = 3.25990 gives 6.5885e-9 V2, 81.17 uV
proc optimum_figures {args} {
    lassign [run_script {*}$args] code output
    if {$code} {
        return -code error $output
    }
    return [read_figures $output {w_um l_um nf gm_ms ciss_pf summing_pf pair_uv sinks_uv noise_uv}]
}

proc sinks_alone {} {
    global cases
    return [optimum_figures -fit [file join $cases toy_fit.tcl] -case [file join $cases sinks_only.txt]]
}

test optimum-4 {sinks alone: the width of least noise} -body {
    set figures [sinks_alone]
    list [within [dict get $figures w_um] 277.76 0.002] [dict get $figures nf] \
        [within [dict get $figures gm_ms] 0.57276 0.002] [within [dict get $figures ciss_pf] 1.1110 0.002]
} -result {1 28 1 1}

test optimum-5 {sinks alone: both sinks count, through half of c_iss} -body {
    set figures [sinks_alone]
    list [within [dict get $figures sinks_uv] 81.17 0.002] [within [dict get $figures summing_pf] 1.8055 0.002] \
        [dict get $figures pair_uv]
} -result {1 1 0.00}

# The run that the sizing bench makes (-loop_pole 4e6), worked out apart from the
# script with the committed fit at L = 1.0 (n = 2.1129, n_slope = 1.4304,
# ispec = 5.6424e-7 A, cga = 3.3775e-3 F/m2, cga_exponent = 0.1633) and
# UT = 25.865 mV, 4kT = 1.65761e-20 J:
#   white band fp (atan(fmax/fp) - atan(fmin/fp)) = 4.76106e6 Hz
#   sinks' flicker, the integral of (125e3/f)**0.84 / (1 + (f/fp)**2) = 1.10465e6 Hz
#   pair: 4kT n_slope Gamma(IC) / gm * 4.76106e6 * ((C0 + c_iss)**2 + C0**2) / Cs**2
#   sinks: 2 * 4kT * 2.18 * 0.659e-3 * (4.76106e6 + 1.10465e6) / gm**2 * ((C0 + c_iss/2) / Cs)**2
#   with C0 = 1.22 pF. The sum is stationary at W = 201.32 um, drawn as 22 fingers
#   of 9.150 um = 201.30 um, where IC = 0.35217, gm = 0.57361 mS, c_iss = 0.57336 pF,
#   the pair gives 22.278 uV and the sinks 43.902 uV.
test optimum-6 {default run: width, length and fingers} -body {
    set figures [optimum_figures -loop_pole 4e6]
    list [within [dict get $figures w_um] 201.30 0.002] [dict get $figures l_um] [dict get $figures nf]
} -result {1 1.000 22}

test optimum-7 {default run: gm and c_iss at the drawn width} -body {
    set figures [optimum_figures -loop_pole 4e6]
    list [within [dict get $figures gm_ms] 0.57361 0.002] [within [dict get $figures ciss_pf] 0.57336 0.002]
} -result {1 1}

test optimum-8 {default run: the pair's and the sinks' noise} -body {
    set figures [optimum_figures -loop_pole 4e6]
    list [within [dict get $figures pair_uv] 22.278 0.002] [within [dict get $figures sinks_uv] 43.902 0.002] \
        [within [dict get $figures noise_uv] 49.231 0.002]
} -result {1 1 1}

# Without the sinks the same sum is stationary at W = 132.34 um (14 fingers of
# 9.455 um), so the sinks are what widen the pair
test optimum-9 {the pair alone is narrower} -body {
    set figures [optimum_figures -loop_pole 4e6 -sink_gm 0]
    list [within [dict get $figures w_um] 132.37 0.002] [within [dict get $figures pair_uv] 21.953 0.002]
} -result {1 1}

# Bad input
test input-1 {a missing coefficient stops the script} -body {
    run_script -case [file join $cases missing_delta.txt]
} -result {1 {noise_design: coefficient delta is missing (give all of alpha beta gamma delta epsilon or none)}}

test input-2 {a non-numeric coefficient stops the script} -body {
    run_script -case [file join $cases non_numeric_beta.txt]
} -result {1 {noise_design: coefficient beta is not a number: "3.5e-13V"}}

test input-3 {a negative coefficient stops the script} -body {
    run_script -case [file join $cases negative_gamma.txt]
} -result {1 {noise_design: coefficient gamma must not be negative: -0.59}}

test input-4 {epsilon above the budget is infeasible} -body {
    lassign [run_script -method closed_form -case [file join $cases epsilon_over_budget.txt]] code output
    list $code [string match "noise_design: infeasible: epsilon*" $output]
} -result {1 1}

test input-5 {c_iss below alpha over the budget is infeasible} -body {
    lassign [run_script -method closed_form -case [file join $cases ciss_below_alpha.txt]] code output
    list $code [string match "noise_design: infeasible: c_iss*alpha*" $output]
} -result {1 1}

test input-6 {an unknown option stops the script} -body {
    run_script -budjet 31e-6
} -result {1 {noise_design: unknown parameter "budjet"}}

test input-7 {a missing case file stops the script} -body {
    lassign [run_script -case [file join $cases no_such_case.txt]] code output
    list $code [string match "noise_design: cannot read case file*" $output]
} -result {1 1}

test input-9 {a drain-source voltage outside the fit stops the script} -body {
    lassign [run_script -vsd 1.2] code output
    list $code [string match "noise_design: vsd = 1.2 V is outside the fitted range*" $output]
} -result {1 1}

test input-8 {a current above current_max is infeasible} -body {
    lassign [run_script -method closed_form -current_max 10e-6] code output
    list $code [string match "noise_design: infeasible: the drain current*" $output]
} -result {1 1}

test input-10 {a closed-form parameter stops the optimum} -body {
    run_script -budget 31e-6
} -result {1 {noise_design: budget does not apply to the optimum method}}

test input-11 {an optimum parameter stops the closed form} -body {
    run_script -method closed_form -current 40e-6
} -result {1 {noise_design: current does not apply to the closed_form method}}

test input-12 {an unknown method stops the script} -body {
    run_script -method sweep
} -result {1 {noise_design: method must be optimum or closed_form: "sweep"}}

test input-13 {a garbled sink gm stops the script} -body {
    run_script -sink_gm 0.66mS
} -result {1 {noise_design: sink_gm is not a number: "0.66mS"}}

test input-14 {a fit without the bulk-on-source table stops the optimum} -body {
    run_script -fit [file join $cases toy_fit_without_bulk_on_source.tcl]
} -result {1 {noise_design: the EKV fit has no bulk_on_source table; run make sizing-fit}}

test input-15 {a garbled fitted value stops the optimum} -body {
    run_script -fit [file join $cases toy_fit_garbled_cga.tcl]
} -result {1 {noise_design: the EKV fit's cga at L = 0.5 or 2.0 um is not a number}}

test input-16 {a missing fit stops the script} -body {
    lassign [run_script -fit [file join $cases no_such_fit.tcl]] code output
    list $code [string match "noise_design: EKV fit *no_such_fit.tcl is missing*" $output]
} -result {1 1}

test input-17 {the least noise outside the fitted inversion levels stops the optimum} -body {
    lassign [run_script -current 400e-6] code output
    list $code [string match "noise_design: the least noise lies at the edge of the fitted inversion levels*" $output]
} -result {1 1}

# Bench parsing
test parse-1 {ngspice echo lines are read} -body {
    set log "Circuit: * sizing bench\nsim_gm = 0.00142929\nsim_cgg = 1.14374E-12\nNote: done\n"
    set figures [read_figures $log {sim_gm sim_cgg}]
    list [dict get $figures sim_gm] [dict get $figures sim_cgg]
} -result {0.00142929 1.14374E-12}

test parse-2 {a missing value fails} -body {
    read_figures "sim_gm = 0.00142929\n" {sim_gm sim_cgg}
} -returnCodes error -result {sim_cgg is missing}

test parse-3 {a garbled value fails} -body {
    read_figures "sim_gm = 1.4e-3x\nsim_cgg = 1e-12\n" {sim_gm sim_cgg}
} -returnCodes error -result {sim_gm is not a number: "1.4e-3x"}

test parse-4 {a nan from a failed operating point fails} -body {
    read_figures "sim_gm = nan\nsim_cgg = 1e-12\n" {sim_gm sim_cgg}
} -returnCodes error -result {sim_gm is not a number: "nan"}

test parse-5 {error percentage against the simulated value} -body {
    format %.2f [error_pct 1.1e-3 1.0e-3]
} -result 10.00

test parse-6 {a zero simulated value fails} -body {
    error_pct 1e-3 0
} -returnCodes error -result {simulated value 0 is not positive}

# Summary
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
