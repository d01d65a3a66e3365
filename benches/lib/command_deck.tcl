# Command benches: a bench deck with the sign-off header, netlist and kit cells, run in ngspice

namespace eval command_deck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc command_deck::fail {bench message} {
    puts stderr "$bench bench: $message"
    exit 1
}

proc command_deck::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc command_deck::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# run folder from the sign-off environment
proc command_deck::setup {bench} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail $bench "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    file mkdir $dir
    return $dir
}

# kit cells that the levels above the listed blocks use and the netlist lacks
proc command_deck::kit_cells {bench dir} {
    variable root
    set used {}
    foreach path [concat [glob [file join $root circuit *.spice]] [glob [file join $root benches include *.inc]]] {
        lappend used {*}[regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} [read_file $path]]
    }
    set netlist [read_file $::env(SIGNOFF_NETLIST)]
    set library [read_file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set cells {}
    foreach cell [lsort -unique $used] {
        if {[regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} {
            continue
        }
        if {![regexp -nocase -indices "\\n\\.subckt\\s+$cell\\s" $library start]} {
            fail $bench "kit cell $cell not found"
        }
        set first [expr {[lindex $start 0] + 1}]
        set last [string first "\n.ends" $library $first]
        set last [string first "\n" $library [expr {$last + 1}]]
        lappend cells [string range $library $first $last]
    }
    set path [file join $dir kit_cells.spice]
    write_file $path [join $cells \n]
    return $path
}

# the bench's own lines, with the header and the blocks after the title; returns ngspice's log
proc command_deck::run {bench deck_name {source_dir {}}} {
    return [finish [start $bench $deck_name $source_dir]]
}

# The same, started in the background in its own folder (the run folder by default), so that a
# bench can simulate something else meanwhile; finish waits for it and returns the log.
proc command_deck::start {bench deck_name {source_dir {}} {dir {}}} {
    variable root
    set run_dir [setup $bench]
    if {$dir eq {}} {
        set dir $run_dir
    }
    file mkdir $dir
    set cells [kit_cells $bench $dir]
    if {$source_dir eq {}} {
        set source_dir [file join $root benches]
    }

    set lines [split [read_file [file join $source_dir $deck_name]] \n]
    # ngspice lowercases d_cosim's arguments, so the logic model is linked beside the deck
    set body [string map [list {$ROOT/build/logic/coetherm_cal.vvp} coetherm_cal.vvp {$ROOT} $root] \
        [join [lrange $lines 1 end] \n]]
    set deck_name run_$deck_name
    write_file [file join $dir $deck_name] [join [list [lindex $lines 0] \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include $cells" \
        $body] \n]

    if {[string match *coetherm_cal.vvp* $body]} {
        set vvp [file join $root build logic coetherm_cal.vvp]
        if {![file exists $vvp]} {
            fail $bench "$vvp is missing; run make rtl"
        }
        file delete [file join $dir coetherm_cal.vvp]
        file link -symbolic [file join $dir coetherm_cal.vvp] $vvp
    }

    set ::env(ROOT) $root
    set log [file join $dir run.log]
    set here [pwd]
    cd $dir
    set failed [catch {open "|ngspice -b $deck_name > $log 2>@1" w} channel]
    cd $here
    if {$failed} {
        fail $bench "ngspice did not start: $channel"
    }
    return [list $bench $channel $log]
}

proc command_deck::finish {run} {
    lassign $run bench channel log
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        fail $bench "ngspice failed ($code); see $log"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line]} {
            fail $bench "ngspice reported \"$line\"; see $log"
        }
    }
    return $text
}
