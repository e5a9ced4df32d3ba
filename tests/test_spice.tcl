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

# RUNS AT ONCE
# The slot folder and count come from the environment, so each test sets its
# own and restores the runner's.
proc test_spice::with_slots {folder count body} {
    set saved {}
    foreach name {PHEMUL_SPICE_SLOT_DIR PHEMUL_SPICE_SLOTS} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(PHEMUL_SPICE_SLOT_DIR) $folder
    set ::env(PHEMUL_SPICE_SLOTS) $count
    set status [catch {uplevel 1 $body} result options]
    foreach name {PHEMUL_SPICE_SLOT_DIR PHEMUL_SPICE_SLOTS} {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    return -options $options $result
}

# Holds slot 0 of folder in a background flock for seconds, and returns once
# it is held.
proc test_spice::hold_slot {folder seconds} {
    file mkdir $folder
    exec flock [file join $folder slot0] sleep $seconds &
    for {set tries 0} {$tries < 100} {incr tries} {
        if {[catch {exec flock -n -E 9 [file join $folder slot0] true}]} {
            return
        }
        after 20
    }
    error "test_spice::hold_slot: slot 0 was never held"
}

proc test_spice::seconds_of {body} {
    set start [clock milliseconds]
    uplevel 1 $body
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

test spice_slotted_passes_output_and_status {
    set folder [test_spice::folder]
    test_spice::with_slots $folder 2 {
        set output [exec {*}[spice::slotted "echo one; echo two"]]
        set failed [catch {exec {*}[spice::slotted "exit 3"]} message options]
    }
    file delete -force $folder
    expect_equal $output "one\ntwo"
    expect_equal $failed 1
    expect_equal [lindex [dict get $options -errorcode] end] 3
}

test spice_slotted_waits_for_a_held_slot {
    set folder [test_spice::folder]
    test_spice::hold_slot $folder 1.5
    set waited [test_spice::with_slots $folder 1 {
        test_spice::seconds_of {exec {*}[spice::slotted true]}
    }]
    file delete -force $folder
    expect_equal [expr {$waited > 1.0}] 1
}

test spice_slotted_takes_the_next_free_slot {
    set folder [test_spice::folder]
    test_spice::hold_slot $folder 1.5
    set waited [test_spice::with_slots $folder 2 {
        test_spice::seconds_of {exec {*}[spice::slotted true]}
    }]
    after 1600
    file delete -force $folder
    expect_equal [expr {$waited < 1.0}] 1
}

test spice_slotted_refuses_a_bad_count {
    set folder [test_spice::folder]
    test_spice::with_slots $folder 0 {
        set failed [catch {spice::slotted true} message]
    }
    test_spice::with_slots $folder many {
        set garbled [catch {spice::slotted true} garbled_message]
    }
    file delete -force $folder
    expect_equal $failed 1
    expect_equal $garbled 1
    expect_equal [string match {*not a positive count*} $message] 1
}

test spice_slots_ignore_the_thread_limit {
    set saved [array get ::env]
    set ::env(OMP_NUM_THREADS) 1
    unset -nocomplain ::env(PHEMUL_SPICE_SLOTS)
    set count [lindex [spice::slotted true] end]
    array unset ::env
    array set ::env $saved
    expect_equal $count [exec getconf _NPROCESSORS_ONLN]
}
