source [file join $::repository model model.tcl]
source [file join $::repository tcl spice.tcl]

namespace eval test_model_ring {
    variable folder [file join $::repository build tests model_ring]
    variable points {a 1 0.6 b 1 1.0 c 1 1.2 d 1 0.9 e 6 0.6 f 6 1.0 g 6 1.2 h 6 0.9}
    variable settle_rises 3
}

# The model's delay lines run once, eight at a time, and each line's
# frequency is read from its fb rises after settling.
proc test_model_ring::frequencies {} {
    variable folder
    variable points
    variable settle_rises
    if {[catch {exec sh -c "cd '$::repository' && make build/osdi/phemul.osdi" 2>@1} message]} {
        error "make build/osdi/phemul.osdi failed: $message"
    }
    file mkdir $folder
    set deck [file join $folder model_ring.spice]
    spice::write_file $deck [string map [list {$ROOT} $::repository] \
        [spice::read_file [file join $::cases model_ring.spice]]]
    spice::run $deck
    set table [measure::read_table [file join $folder model_ring.txt]]
    set time [measure::column $table time]
    set result {}
    foreach {line band vctrl} $points {
        set rises [measure::crossings $time [measure::column $table v(fb_$line)] 0.9 rise]
        dict set result $line [measure::frequency [lrange $rises $settle_rises end]]
    }
    return $result
}

# KNOWN ANSWERS

test model_ring_follows_its_curve_within_one_percent {
    set parameters [model::parameters [file join $::repository model phemul.spice]]
    set measured [test_model_ring::frequencies]
    set got {}
    set expected {}
    foreach {line band vctrl} $test_model_ring::points {
        lappend got [dict get $measured $line]
        lappend expected [model::ring_frequency $parameters $band $vctrl]
    }
    expect_close [model::worst_error $got $expected] 0 0.01
}

test model_ring_curve_passes_through_its_points {
    set parameters [model::parameters [file join $::cases model_parameters.spice]]
    expect_close [model::ring_frequency $parameters 0 0.6] 700e6 1
    expect_close [model::ring_frequency $parameters 0 0.8] 895e6 1
    expect_close [model::ring_frequency $parameters 0 1.0] 1100e6 1
    expect_close [model::ring_frequency $parameters 0 1.2] 1345e6 1
    expect_close [model::ring_frequency $parameters 7 1.2] 500e6 1
    # x = 1.5: 700 + 300 - 22.5 + 16.875 MHz
    expect_close [model::ring_frequency $parameters 0 0.9] 994.375e6 1
    expect_error {model::ring_frequency $parameters 8 0.9} {model::ring_frequency: *0 to 7*}
    expect_error {model::ring_frequency $parameters 0 1.3} {model::ring_frequency: *outside the window*}
    expect_error {model::ring_frequency $parameters 3 0.9} {model::parameter: no parameter phemul_f3_0}
}

# WORST ERROR

test model_ring_worst_error_in_both_orders {
    expect_close [model::worst_error {1.0 2.02 2.99} {1.0 2.0 3.0}] 0.01 1e-12
    expect_close [model::worst_error {2.99 2.02 1.0} {3.0 2.0 1.0}] 0.01 1e-12
    expect_close [model::worst_error {0.97 1.02} {1.0 1.0}] -0.03 1e-12
    expect_close [model::worst_error {1.02 0.97} {1.0 1.0}] -0.03 1e-12
}

test model_ring_worst_error_bad_input {
    expect_error {model::worst_error {} {}} {*at least 1*}
    expect_error {model::worst_error {1.0 2.0} {1.0}} {*worst_error*}
    expect_error {model::worst_error {1.0 abc} {1.0 2.0}} {*not a number*}
    expect_error {model::worst_error {1.0} {0}} {model::worst_error: an expected value is zero}
}

# PARAMETERS

test model_parameters_later_line_wins {
    set parameters [model::parameters [file join $::cases model_parameters.spice]]
    expect_close [model::parameter $parameters phemul_pump_up] 19e-6 1e-12
    expect_close [model::parameter $parameters phemul_loop_capacitor] 0.45e-12 1e-18
    expect_close [model::parameter $parameters phemul_f7_3] 500e6 1
}

test model_parameters_bad_input {
    expect_error {model::parameters [file join $::cases no_such_file.spice]} {model::parameters: no such file*}
    expect_error {model::parameters [file join $::cases model_parameters_garbled.spice]} {*line 2: "phemul_pump_up" is not name=value}
    expect_error {model::parameter {phemul_pump_up 20x} phemul_pump_up} {model::number: unknown suffix*}
}

test model_numbers_with_suffixes {
    expect_close [model::number 20u] 20e-6 1e-18
    expect_close [model::number 0.5p] 0.5e-12 1e-24
    expect_close [model::number 2meg] 2e6 1e-6
    expect_close [model::number 3m] 3e-3 1e-15
    expect_close [model::number 687.7e6] 687.7e6 1e-3
    expect_close [model::number -47p] -47e-12 1e-24
    expect_error {model::number {}} {model::number: not a number*}
    expect_error {model::number 1..2} {model::number: not a number*}
    expect_error {model::number 5e} {model::number: unknown suffix*}
}

# WAKE-UP AND STOP DECKS
# A band 1 model line at 0.9 V with its own parameters, sources and line
# instance, run for stop seconds. Returns its fb rises.
proc test_model_ring::fb_rises {name title parameters sources line stop} {
    variable folder
    if {[catch {exec sh -c "cd '$::repository' && make build/osdi/phemul.osdi" 2>@1} message]} {
        error "make build/osdi/phemul.osdi failed: $message"
    }
    file mkdir $folder
    set deck [file join $folder $name.spice]
    spice::write_file $deck [string map [list {$ROOT} $::repository {$TITLE} $title {$PARAMETERS} $parameters \
        {$SOURCES} $sources {$LINE} $line {$STOP} $stop {$NAME} $name] {$TITLE
.include $ROOT/model/phemul.spice
$PARAMETERS
Vdd vdd 0 1.8
Vlow low 0 0
Vhigh high 0 1.8
Vctrl vctrl 0 0.9
Iidl vdd idl 20u
$SOURCES
$LINE
.ic v(mux)=0
.options method=trap
.control
pre_osdi $ROOT/build/osdi/phemul.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $STOP 0 5p
wrdata $NAME.txt v(fb)
.endc
.end
}]
    spice::run $deck
    set table [measure::read_table [file join $folder $name.txt]]
    return [measure::crossings [measure::column $table time] [measure::column $table v(fb)] 0.9 rise]
}

# WAKE-UP

# A band 1 line at 0.9 V held at the mux from 20 ns (sel high, ref low) and
# released by ref at 24 ns, with a wake gain of 0.1. Returns its fb rises.
proc test_model_ring::wake_rises {} {
    return [fb_rises model_ring_wake "Model delay line released after a hold at the mux" \
        ".param phemul_wake_gain=0.1 phemul_wake_run_time=1.5n phemul_wake_rest_time=2n" \
        "Vsel sel 0 pwl(0 0 20n 0 20.03n 1.8 24.15n 1.8 24.18n 0)
Vselb selb 0 pwl(0 1.8 20.03n 1.8 20.06n 0 24.15n 0 24.18n 1.8)
Vref ref 0 pwl(0 0 24n 0 24.03n 1.8)" \
        "x1 ref sel selb vctrl idl low low low high mux d1 d2 fb vdd 0 phemul_delay_line" 50n]
}

test model_ring_runs_fast_after_a_hold {
    set rises [test_model_ring::wake_rises]
    set before {}
    set after {}
    foreach rise $rises {
        if {$rise > 5e-9 && $rise < 24e-9} {
            lappend before $rise
        } elseif {$rise > 24e-9} {
            lappend after $rise
        }
    }
    set free [expr {1.0 / [measure::frequency [lrange $after end-6 end]]}]
    set lengths [measure::periods $after]

    # no memory while running free, and none left 15 ns after the release
    expect_close [expr {1.0 / [measure::frequency [lrange $before 0 end-1]]}] $free [expr {1e-3 * $free}]

    # The first periods are short by gain r0 run_time (exp(-a/run_time) -
    # exp(-b/run_time)), r0 = 1 - exp(-wait/rest_time), with a and b from ref
    # and the wait from the last fb rise before it.
    set wait [expr {24.015e-9 - [lindex $before end]}]
    set amplitude [expr {0.1 * (1 - exp(-$wait / 2e-9)) * 1.5e-9}]
    foreach k {0 1 2} {
        set a [expr {[lindex $after $k] - 24.015e-9}]
        set b [expr {[lindex $after $k+1] - 24.015e-9}]
        set expected [expr {$amplitude * (exp(-$a / 1.5e-9) - exp(-$b / 1.5e-9))}]
        set shortfall [expr {$free - [lindex $lengths $k]}]
        expect_close $shortfall $expected [expr {0.1 * $expected}]
    }
}

# STOP

# A band 1 line at 0.9 V, stopped from 20 to 60 ns with a stop time of 2 ns.
# Returns its fb rises.
proc test_model_ring::stop_rises {} {
    return [fb_rises model_ring_stop "Model delay line stopped and released" \
        ".param phemul_stop_time=2n" \
        "Vstop stop 0 pwl(0 0 20n 0 20.03n 1.8 60n 1.8 60.03n 0)" \
        "x1 low low high vctrl idl stop low low high mux d1 d2 fb vdd 0 phemul_delay_line" 100n]
}

test model_ring_stops_and_restarts {
    set rises [test_model_ring::stop_rises]
    set before {}
    set stopped {}
    set after {}
    foreach rise $rises {
        if {$rise > 5e-9 && $rise < 20e-9} {
            lappend before $rise
        } elseif {$rise > 25e-9 && $rise < 60e-9} {
            lappend stopped $rise
        } elseif {$rise > 60e-9} {
            lappend after $rise
        }
    }
    expect_equal [llength $stopped] 0
    set free [expr {1.0 / [measure::frequency $before]}]

    # The stage current returns as 1 - exp(-t/2 ns), so the ring restarts
    # within a few ns and runs at its free period 20 ns after the release.
    expect_close [expr {1.0 / [measure::frequency [lrange $after end-6 end]]}] $free [expr {1e-3 * $free}]
    set first [lindex $after 0]
    if {!($first < 60e-9 + 3 * $free)} {
        error "first fb rise after the release at $first s"
    }
    set periods [measure::periods $after]
    if {!([lindex $periods 0] > [lindex $periods end])} {
        error "the first period after the release is not the longest: $periods"
    }
}
