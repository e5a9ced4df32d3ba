source [file join $::repository bench standby.tcl]

namespace eval test_standby {
    variable count 0
}

proc test_standby::folder {} {
    variable count
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base standby_test_[pid] [incr count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Level from 0 to 1 of a signal high over the given intervals (ns), with
# 50 ps ramps centred on each edge.
proc test_standby::level {time intervals} {
    foreach {rise fall} $intervals {
        if {$time >= $rise - 0.025 && $time <= $fall + 0.025} {
            return [expr {min(1.0, ($time - $rise + 0.025) / 0.05, ($fall + 0.025 - $time) / 0.05)}]
        }
    }
    return 0.0
}

# A square wave of the given period (ns) over [from, to], rising at from.
proc test_standby::square {from to period} {
    set intervals {}
    for {set rise $from} {$rise + $period / 2 <= $to} {set rise [expr {$rise + $period}]} {
        lappend intervals $rise [expr {$rise + $period / 2}]
    }
    return $intervals
}

# A standby run on a 10 ns reference: the ring (1.25 ns) stops from 12 to
# 93 ns under stop (11.5 to 91.5 ns), start rises at 131.5 ns, and the
# selected edge at 140.5 ns leads the reference rise at 141 ns by 0.5 ns. The
# exit releases the ring at 221.5 ns and starts it at 231.5 ns, and its
# selected edge at 240.5 ns leads by 0.5 ns too. The core draws 2 mA running
# and 0.2 mA stopped, and vctrl steps up 1 mV at 50 ns. gate and tc are high
# over the given intervals.
proc test_standby::run {args} {
    set setting [dict create stop {11.5 91.5 191.5 221.5} start {131.5 181.5 231.5 300} \
        sel {140.0 141.5 150.0 151.5 240.0 241.5 250.0 251.5} free_period 1.3e-9 preset {} vdd 1.8 \
        gate {141.0 142.0 151.0 152.0} tc {139.0 141.0 149.0 151.0}]
    foreach {name value} $args {
        dict set setting $name $value
    }
    set folder [folder]
    set vdd [dict get $setting vdd]
    set preset [dict get $setting preset]
    if {$preset eq {}} {
        set preset "band 1 vctrl 0.975 period [dict get $setting free_period]"
    }
    set channel [open [file join $folder standby_preset.txt] w]
    puts $channel $preset
    close $channel

    set ref [square 1.0 265.0 10.0]
    set fb [concat [square 0.3 12.0 1.25] [square 93.0 265.0 1.25]]
    set channel [open [file join $folder standby.txt] w]
    puts $channel "time ref fb sel selb gate start stop current control tc"
    for {set i 0} {$i <= 6625} {incr i} {
        set time [expr {$i * 0.04}]
        set running [expr {$time < 12.0 || $time > 93.0}]
        set sel [level $time [dict get $setting sel]]
        puts $channel [format "%.6e %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.6e %.6f %.4f" [expr {$time * 1e-9}] \
            [expr {$vdd * [level $time $ref]}] [expr {$vdd * [level $time $fb]}] [expr {$vdd * $sel}] \
            [expr {$vdd * (1 - $sel)}] [expr {$vdd * [level $time [dict get $setting gate]]}] \
            [expr {$vdd * [level $time [dict get $setting start]]}] \
            [expr {$vdd * [level $time [dict get $setting stop]]}] [expr {$running ? 2e-3 : 0.2e-3}] \
            [expr {$time < 50.0 ? 0.9 : 0.901}] [expr {$vdd * [level $time [dict get $setting tc]]}]]
    }
    close $channel
    return $folder
}

proc test_standby::sequencer {wake start {align_low 4} {align_start 5}} {
    set path [file join [folder] sequencer.sv]
    set channel [open $path w]
    puts $channel "    localparam logic \[7:0\] ALIGN_LOW     = 8'd$align_low;     // after 4 cycles of preset"
    puts $channel "    localparam logic \[7:0\] ALIGN_START   = 8'd$align_start;"
    puts $channel "    localparam logic \[7:0\] REFRESH_START = 8'd$start;   // start 5 cycles"
    puts $channel "    localparam logic \[7:0\] RING_WAKE     = 8'd$wake;"
    close $channel
    return $path
}

# POWER

test standby_power_known_answer {
    set times {0 20e-9 20e-9 60e-9 60e-9 100e-9}
    set currents {1e-3 1e-3 0.1e-3 0.1e-3 1e-3 1e-3}
    expect_close [standby::power $times $currents 1.8 20e-9 60e-9] 0.18e-3 1e-9
    expect_close [standby::power $times $currents 1.8 30e-9 50e-9] 0.18e-3 1e-9
    expect_close [standby::power $times $currents 1.71 20e-9 60e-9] 0.171e-3 1e-9
    expect_close [standby::power {0 1e-9} {0 2e-3} 1.8 0 1e-9] 1.8e-3 1e-12
}

test standby_power_bad_input {
    expect_error {standby::power {0 1e-9} {1e-3 1e-3} 0 0 1e-9} {*not positive*}
    expect_error {standby::power {0 1e-9} {1e-3 1e-3} abc 0 1e-9} {*not a number*}
    expect_error {standby::power {0 1e-9} {1e-3 x} 1.8 0 1e-9} {*not a number*}
    expect_error {standby::power {0 1e-9} {1e-3 1e-3} 1.8 0 2e-9} {*outside the data*}
    expect_error {standby::power {0 1e-9} {1e-3 1e-3} 1.8 1e-9 0} {*empty interval*}
}

# SEQUENCE AND WINDOW

test standby_sequence_known_answer {
    set ref [list 1e-9 11e-9 21e-9 31e-9]
    set sequence [standby::sequence {11.5e-9 191.5e-9} {5e-9 91.5e-9 221.5e-9} {5e-9 131.5e-9 231.5e-9} $ref]
    expect_close [dict get $sequence period] 10e-9 1e-15
    expect_close [dict get $sequence stopped] 11.5e-9 1e-15
    set releases [dict get $sequence releases]
    expect_equal [llength $releases] 2
    expect_close [lindex $releases 0 0] 91.5e-9 1e-15
    expect_close [lindex $releases 0 1] 131.5e-9 1e-15
    expect_close [lindex $releases 1 0] 221.5e-9 1e-15
    expect_close [lindex $releases 1 1] 231.5e-9 1e-15
    lassign [standby::window $sequence] from to
    expect_close $from 31.5e-9 1e-15
    expect_close $to 91.5e-9 1e-15
}

test standby_sequence_bad_input {
    set ref [list 1e-9 11e-9 21e-9]
    expect_error {standby::sequence {} {91.5e-9} {131.5e-9} $ref} {*stop never rises*}
    expect_error {standby::sequence {11.5e-9} {5e-9} {131.5e-9} $ref} {*never falls*}
    expect_error {standby::sequence {11.5e-9} {91.5e-9} {50e-9} $ref} {*start never rises*}
    expect_error {standby::sequence {11.5e-9} {91.5e-9} {131.5e-9} {1e-9 11e-9}} {*needs 3*}
    expect_error {standby::sequence {11.5e-9} {91.5e-9} {x} $ref} {*not a number*}
}

test standby_window_rejects_partial_cycles {
    set sequence [dict create period 10e-9 stopped 11.5e-9 releases {{95e-9 135e-9}}]
    expect_error {standby::window $sequence} {*not a whole number*}
    dict set sequence releases {{35e-9 75e-9}}
    expect_error {standby::window $sequence} {*before the window*}
}

# LOGIC TIMING

test standby_wake_cycles_from_the_logic {
    expect_equal [standby::wake_cycles [test_standby::sequencer 247 251]] {4 1}
    expect_equal [standby::wake_cycles [test_standby::sequencer 249 251 3 5]] {2 2}
    expect_equal [standby::wake_cycles] {4 1}
}

test standby_wake_cycles_bad_input {
    expect_error {standby::wake_cycles [test_standby::sequencer 251 251]} {*released 0 cycles before start at the refresh*}
    expect_error {standby::wake_cycles [test_standby::sequencer 247 251 5 5]} {*released 0 cycles before start at the exit*}
    expect_error {standby::wake_cycles [file join $::cases no_such_file.sv]} {*no file*}
    expect_error {standby::localparam RING_WAKE [file join $::cases empty.txt]} {*0 localparams*}
}

# WHOLE RUN

test standby_figures_known_answers {
    set figures [standby::figures [test_standby::run] 1.8]
    expect_close [dict get $figures power] 0.36e-3 1e-8
    expect_equal [dict get $figures stopped_rises] 0
    expect_equal [dict get $figures output_rises] 0
    expect_close [dict get $figures lead] 0.5e-9 5e-12
    expect_close [lindex [dict get $figures leads] 1] 0.5e-9 5e-12
    expect_equal [dict get $figures count_errors] 0
    expect_close [dict get $figures restart] 1.5e-9 5e-12
    expect_close [dict get $figures wake_error] [expr {100.0 * (1.25 / 1.3 - 1)}] 0.2
    expect_close [dict get $figures drift] 1e-3 1e-6
    expect_equal [dict get $figures band] 1
}

test standby_figures_late_and_miscounted {
    # sel opens a cycle late: the reference comes first, and the next window
    # is 7 fb rises on
    set figures [standby::figures [test_standby::run sel {141.2 142.5 150.0 151.5 240.0 241.5 250.0 251.5}] 1.8]
    expect_close [dict get $figures lead] -0.75e-9 5e-12
    expect_equal [dict get $figures count_errors] 1
    # the same at the exit alone
    set figures [standby::figures [test_standby::run sel {140.0 141.5 150.0 151.5 241.2 242.5 250.0 251.5}] 1.8]
    expect_close [dict get $figures lead] -0.75e-9 5e-12
    expect_close [lindex [dict get $figures leads] 0] 0.5e-9 5e-12
    expect_equal [dict get $figures count_errors] 1
}

test standby_figures_wake_differs_from_the_logic {
    expect_error {standby::figures [test_standby::run start {141.5 181.5 231.5 300}] 1.8} \
        {*5 cycles before start at the refresh, the logic 4*}
    expect_error {standby::figures [test_standby::run start {131.5 181.5 241.5 300}] 1.8} \
        {*2 cycles before start at the exit, the logic 1*}
    expect_error {standby::figures [test_standby::run stop {11.5 91.5 191.5 400}] 1.8} \
        {*1 releases of the ring*}
}

test standby_figures_missing_or_garbled {
    set folder [test_standby::run]
    file delete [file join $folder standby.txt]
    expect_error {standby::figures $folder 1.8} {*no such file*}
    expect_error {standby::figures [test_standby::run preset "band 1 vctrl x period 1e-9"] 1.8} {*holds no preset*}
    set folder [test_standby::run]
    file delete [file join $folder standby_preset.txt]
    expect_error {standby::figures $folder 1.8} {*no preset file*}
    set folder [test_standby::run]
    set channel [open [file join $folder standby.txt] a]
    puts $channel "2.0e-7 0.9 0.9 garbled"
    close $channel
    expect_error {standby::figures $folder 1.8}
}

test standby_output_rises_while_stopped {
    set base {141.0 142.0 151.0 152.0}
    set figures [standby::figures [test_standby::run gate [concat {50.0 51.0} $base]] 1.8]
    expect_equal [dict get $figures output_rises] 1
    set figures [standby::figures [test_standby::run gate [concat {50.0 51.0} $base] tc {60.0 61.0 70.0 71.0 139.0 141.0}] 1.8]
    expect_equal [dict get $figures output_rises] 3
    set figures [standby::figures [test_standby::run sel {40.0 41.0 140.0 141.5 150.0 151.5 240.0 241.5 250.0 251.5}] 1.8]
    expect_equal [dict get $figures output_rises] 1
    # a rise before the window, while the supply is still falling, and one after the release
    set figures [standby::figures [test_standby::run gate [concat {20.0 21.0 95.0 96.0} $base]] 1.8]
    expect_equal [dict get $figures output_rises] 0
}

test standby_output_rises_need_tc {
    set folder [test_standby::run]
    set path [file join $folder standby.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {control tc\n} $text "control clock\n"]
    close $channel
    expect_error {standby::figures $folder 1.8} {*no column tc*}
}
