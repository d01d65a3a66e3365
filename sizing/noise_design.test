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

test optimum-3 {the default run puts c_iss at 1.2 pF} -body {
    lassign [run_script] code output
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
    lassign [run_script] code derived
    lassign [run_script -case [file join $cases given_coefficients.txt]] code given
    set a [read_figures $derived {gm_ms}]
    set b [read_figures $given {gm_ms}]
    list $code [within [dict get $b gm_ms] [dict get $a gm_ms] 0.001]
} -result {0 1}

# Known answers for the final pair, from the design run (-loop_pole 4e6) and its printed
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
    lassign [run_script -loop_pole 4e6] code output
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
    lassign [run_script -case [file join $cases epsilon_over_budget.txt]] code output
    list $code [string match "noise_design: infeasible: epsilon*" $output]
} -result {1 1}

test input-5 {c_iss below alpha over the budget is infeasible} -body {
    lassign [run_script -case [file join $cases ciss_below_alpha.txt]] code output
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
    lassign [run_script -current_max 10e-6] code output
    list $code [string match "noise_design: infeasible: the drain current*" $output]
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
