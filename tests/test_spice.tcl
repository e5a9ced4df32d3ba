source [file join $::repository tcl spice.tcl]

namespace eval test_spice {}

proc test_spice::folder {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] spice_[pid]_[incr ::test_spice::count]]
    file mkdir $folder
    return $folder
}
set test_spice::count 0

# A divider of two resistors whose middle is printed.
proc test_spice::divider {folder name top bottom} {
    set path [file join $folder $name.sp]
    spice::write_file $path "divider\nv1 a 0 1.8\nr1 a b $top\nr2 b 0 $bottom\n.control\nop\nlet middle = v(b)\nprint middle\n.endc\n.end\n"
    return $path
}

test spice_run_all_in_order {
    set folder [test_spice::folder]
    set logs [spice::run_all [list [test_spice::divider $folder one 1k 2k] [test_spice::divider $folder two 2k 1k]]]
    file delete -force $folder
    expect_equal [llength $logs] 2
    expect_close [dict get [spice::values [lindex $logs 0] middle] middle] 1.2 1e-9
    expect_close [dict get [spice::values [lindex $logs 1] middle] middle] 0.6 1e-9
}

test spice_run_all_reports_a_failed_deck {
    set folder [test_spice::folder]
    set good [test_spice::divider $folder good 1k 2k]
    set bad [file join $folder bad.sp]
    spice::write_file $bad "broken\nv1 a 0 1.8\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    set failed [catch {spice::run_all [list $good $bad]} message]
    file delete -force $folder
    expect_equal $failed 1
    expect_equal [string match {*bad.sp*} $message] 1
}

test spice_run_missing_deck {
    set folder [test_spice::folder]
    set failed [catch {spice::run [file join $folder no_such_deck.sp]} message]
    file delete -force $folder
    expect_equal $failed 1
}

# PRIORITY
proc test_spice::niceness {} {
    return [string trim [exec nice]]
}

test spice_shell_line_passes_output_and_status {
    set output [exec {*}[spice::shell_line "echo one; echo two"]]
    set failed [catch {exec {*}[spice::shell_line "exit 3"]} message options]
    expect_equal $output "one\ntwo"
    expect_equal $failed 1
    expect_equal [lindex [dict get $options -errorcode] end] 3
}

test spice_shell_line_nices_all_but_the_first {
    set own [test_spice::niceness]
    set saved $::spice::first
    set ::spice::first 0
    set niced [string trim [exec {*}[spice::shell_line nice]]]
    set ::spice::first 1
    set first [string trim [exec {*}[spice::shell_line nice]]]
    set ::spice::first $saved
    expect_equal $niced [expr {min($own + 10, 19)}]
    expect_equal $first $own
}

test spice_joined_lines_joins_continuations_in_order {
    set lines [spice::joined_lines "* title\nX1 a b\n+ c d\n+ e\nR1 a 0 1k\n+ tc=1"]
    expect_equal [llength $lines] 3
    expect_equal [lindex $lines 1] "X1 a b  c d  e"
    expect_equal [lindex $lines 2] "R1 a 0 1k  tc=1"
    # a continuation with nothing before it stays a line of its own
    expect_equal [spice::joined_lines "+ c"] [list "+ c"]
}
