#!/usr/bin/env tclsh
# Decision-noise bench: the calibration bench with seeded noise on vcm, sized from .noise

set root [pwd]
source [file join $root benches lib command_deck.tcl]
source [file join $root benches lib calibration_figures.tcl]

# noise of one decision, referred to the input, at this corner and sample
set text [command_deck::run decision_noise decision_sum.sp]
if {![regexp -line {^decision_uv = (\S+)$} $text -> sigma_uv]
    || ![string is double -strict $sigma_uv] || $sigma_uv <= 0} {
    command_deck::fail decision_noise "no decision noise in the sizing run"
}

# A step of vcm between the end of phi1 and the end of phi2 reaches the comparator as
# the same step at the input, so a new value each half period with sigma/sqrt(2) gives
# each decision sigma. Changes fall mid-phase, and the noise stops at ready, so that
# the held code, forced after ready, reads its offset clean.
set noisy [format {* common-mode reference with seeded decision noise until ready
vcmsrc vcmnoise 0 dc 0 trrandom(2 500n 250n %.6g 0)
bvcm vcmraw 0 v = 0.45 + v(vcmnoise)*(v(ready) < {vdd/2} ? 1 : 0)
rcm vcmraw vcm 10k} [expr {$sigma_uv * 1e-6 / sqrt(2.0)}]]
set lines [split [command_deck::read_file [file join $root benches calibration.sp]] \n]
set index [lsearch -exact $lines {.include $ROOT/benches/include/vcm.inc}]
if {$index < 0} {
    command_deck::fail decision_noise "the calibration deck has no vcm include to replace"
}
set lines [lreplace $lines $index $index $noisy]
# only the held code after ready, then the input released for the gain: eight codes fewer,
# so 32.1 us instead of 40.1, and the gain from the same released phase as in the calibration bench
set changes {
    {.csparam sweep_low=-4} {.csparam sweep_low=0}
    {.csparam sweep_high=4} {.csparam sweep_high=0}
    {.csparam run_us=41} {.csparam run_us=33}
    {.tran 10n 40.1u} {.tran 10n 32.1u}
}
foreach {from to} $changes {
    set at [lsearch -exact $lines $from]
    if {$at < 0} {
        command_deck::fail decision_noise "the calibration deck has no line \"$from\""
    }
    set lines [lreplace $lines $at $at $to]
}
set deck [join $lines \n]
set dir [command_deck::setup decision_noise]
command_deck::write_file [file join $dir noisy_calibration.sp] $deck

set text [command_deck::run decision_noise noisy_calibration.sp $dir]
if {[catch {calibration::figures [calibration::parse_log $text] 0 {0 0}} figures]} {
    command_deck::fail decision_noise $figures
}
puts "decision_uv = [format %.6g $sigma_uv]"
foreach name {code gain offset_swept_signed_uv} {
    puts "$name = [format %.6g [dict get $figures $name]]"
}
