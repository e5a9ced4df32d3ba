source [file join $::repository model loop.tcl]

namespace eval test_powerup {}

# PULSES

test powerup_excursions_of_clean_train {
    # three 1.8 V pulses before stop at 10 ns, two after
    set times {0}
    set values {0}
    foreach start {1 3 5 11 13} {
        lappend times [expr {$start * 1e-9}] [expr {($start + 0.1) * 1e-9}] \
            [expr {($start + 0.6) * 1e-9}] [expr {($start + 0.7) * 1e-9}]
        lappend values 0 1.8 1.8 0
    }
    lappend times 20e-9
    lappend values 0
    set pulses [loop::excursions $times $values 0.36 10e-9]
    expect_equal [llength $pulses] 3
    lassign [lindex $pulses 0] start end peak
    expect_close $start 1.02e-9 1e-15
    expect_close $end 1.68e-9 1e-15
    expect_close $peak 1.8 1e-12
}

test powerup_runt_counts_and_small_swing_does_not {
    # a runt to 0.7 V lies below half the supply, a bump to 0.3 V below 20%
    set times {0 1e-9 1.2e-9 1.4e-9 2e-9 2.1e-9 2.2e-9 5e-9}
    set values {0 0 0.7 0 0 0.3 0 0}
    set pulses [loop::excursions $times $values 0.36 5e-9]
    expect_equal [llength $pulses] 1
    expect_close [lindex $pulses 0 2] 0.7 1e-12
}

test powerup_pulse_counts_by_its_rise {
    # rises before stop and falls after it: counted; rises after: not
    set times {0 9.9e-9 10e-9 10.2e-9 10.3e-9 11e-9 11.1e-9 11.5e-9 11.6e-9 12e-9}
    set values {0 0 1.8 1.8 0 0 1.8 1.8 0 0}
    set pulses [loop::excursions $times $values 0.36 10.05e-9]
    expect_equal [llength $pulses] 1
    expect_close [lindex $pulses 0 0] 9.92e-9 1e-15
    expect_close [lindex $pulses 0 1] 10.28e-9 1e-15
}

test powerup_waveform_starting_high_is_a_pulse {
    set pulses [loop::excursions {0 1e-9 1.1e-9 5e-9} {1.8 1.8 0 0} 0.36 4e-9]
    expect_equal [llength $pulses] 1
    expect_close [lindex $pulses 0 0] 0 1e-15
    # still high at the end
    set pulses [loop::excursions {0 1e-9 1.1e-9 5e-9} {0 0 1.8 1.8} 0.36 4e-9]
    expect_equal [llength $pulses] 1
    expect_equal [lindex $pulses 0 1] {}
}

test powerup_excursions_reject_bad_input {
    expect_error {loop::excursions {0 1e-9} {0} 0.36 1e-9} {*values*}
    expect_error {loop::excursions {0 1e-9} {0 x} 0.36 1e-9} {*not a number*}
    expect_error {loop::excursions {0 1e-9} {0 0} high 1e-9} {*level*}
}

# FIGURES OF A RUN

test powerup_figures_of_clean_start {
    set table [measure::read_table [file join $::cases powerup_clean.txt]]
    set figures [loop::powerup_figures $table 1.8 10e-9]
    expect_equal [dict get $figures powerup_pulses] 0
    expect_equal [dict get $figures powerup_runts] 0
    expect_equal [dict get $figures powerup_widths_ps] {}
    expect_close [dict get $figures powerup_enable_ns] 20.01 1e-6
    expect_close [dict get $figures powerup_bias_ns] 10.04 1e-6
    expect_close [dict get $figures powerup_lock_ns] 80.04 1e-6
    expect_close [dict get $figures powerup_first_clock_ns] 1.0 1e-6
    expect_close [dict get $figures powerup_vctrl_end] 0.95 1e-9
    expect_close [dict get $figures powerup_supply_ma] 3.0 1e-6
}

# A runt to 0.7 V at 50 ns, a whole pulse at 60 ns, a bump to 0.3 V at 70 ns
# and a pulse that rises just before lock, with the clock after lock.
test powerup_figures_count_runts_and_pulses_before_lock {
    set table [measure::read_table [file join $::cases powerup_runt.txt]]
    set figures [loop::powerup_figures $table 1.8 10e-9]
    expect_equal [dict get $figures powerup_pulses] 3
    expect_equal [dict get $figures powerup_runts] 1
    set widths [dict get $figures powerup_widths_ps]
    expect_close [lindex $widths 0] [expr {400 - 2 * 200 * 0.36 / 0.7}] 1e-6
    expect_close [lindex $widths 1] 560 1e-6
    expect_close [lindex $widths 2] 360 1e-6
    # against a 0.8 V supply the runt passes 80%, and the bump becomes the runt
    set figures [loop::powerup_figures $table 0.8 10e-9]
    expect_equal [dict get $figures powerup_pulses] 4
    expect_equal [dict get $figures powerup_runts] 1
    expect_close [lindex [dict get $figures powerup_widths_ps] 2] [expr {200 - 2 * 100 * 0.16 / 0.3}] 1e-6
}

test powerup_figures_fail_without_lock_or_columns {
    set table [measure::read_table [file join $::cases powerup_no_lock.txt]]
    expect_error {loop::powerup_figures $table 1.8 10e-9} {*lock never rises*}
    set table [measure::read_table [file join $::cases powerup_missing_lock.txt]]
    expect_error {loop::powerup_figures $table 1.8 10e-9} {*no column v(lock)*}
    expect_error {measure::read_table [file join $::cases powerup_garbled.txt]} {*not a number*}
    set table [measure::read_table [file join $::cases powerup_clean.txt]]
    expect_error {loop::powerup_figures [dict remove $table v(clk_out)] 1.8 10e-9} {*no column v(clk_out)*}
    expect_error {loop::powerup_figures $table {} 10e-9} {*vdd*}
}

# DECK

# The template with the logic's lines, as write_deck puts them together.
proc test_powerup::deck {} {
    set lines [split [string trimright [spice::read_file [file join $::repository model loop.spice]]] \n]
    return [concat $lines [loop::logic_lines 8 1 17]]
}

# enable at 206 ns, first reference edge after it at 211.125 ns, reset
# released at 221.125 ns, then BAND, TRIM and CTRL
test powerup_deck_writes_after_reset_release {
    set lines [loop::powerup_lines [test_powerup::deck] 8 1 17 {ramp 200e-9 enable 206e-9}]
    expect_equal [port_written $lines 231.125e-9] {1 1 1}
    expect_equal [port_written $lines 241.125e-9] {1 2 17}
    expect_equal [port_written $lines 251.125e-9] {1 0 15}
    foreach time {211.125e-9 221.125e-9 261.125e-9} {
        expect_equal [lindex [port_written $lines $time] 0] 0
    }
    expect_equal [pwl_at $lines enable 205.9e-9] 0
    expect_equal [pwl_at $lines enable 206.1e-9] 1
}

test powerup_deck_hands_bias_and_preset_to_the_logic {
    set lines [loop::powerup_lines [test_powerup::deck] 8 1 17 {ramp 200e-9 enable 206e-9 after 4}]
    foreach name {Vbias_en Rbias_en Vpreset Rpreset .ic} {
        expect_equal [lsearch -glob $lines "$name *"] -1
    }
    expect_equal [lsearch -inline -glob $lines {Nbias_en *}] "Nbias_en lbias_en bias_en vdd vss driver"
    expect_equal [lsearch -inline -glob $lines {Npreset *}] "Npreset lpreset preset vdd vss driver"
    expect_equal [lsearch -inline -glob $lines {Vdd *}] "Vdd vdd 0 pwl(0 0 2e-07 {vdd})"
    expect_equal [lsearch -inline -glob $lines {Blclk *}] "Blclk lclk 0 v = v(xcore.ref)"
    expect_equal [lsearch -inline -glob $lines {.model lock_late *}] ".model lock_late d_buffer rise_delay=4e-08 fall_delay=1e-12"
    set run [lsearch -exact $lines run]
    expect_equal [lindex $lines [expr {$run - 1}]] "stop when v(llock_late) > 0.5"
}

test powerup_deck_rejects_bad_timing_and_template {
    set deck [test_powerup::deck]
    expect_error {loop::powerup_lines $deck 8 1 17 {ramp 200e-9 enable 211.5e-9}} {*within 1 ns*}
    expect_error {loop::powerup_lines $deck 8 1 17 {ramp 200e-9 enable 106e-9}} {*must follow*}
    expect_error {loop::powerup_lines $deck 8 1 17 {ramp 200e-9}} {*enable*}
    expect_error {loop::powerup_lines $deck 8 1 17 {ramp 200e-9 enable 206e-9 after 0}} {*after*}
    expect_error {loop::powerup_lines [lsearch -all -inline -not -exact $deck run] 8 1 17 {ramp 200e-9 enable 206e-9}} {*0 lines of run*}
    set folder [file join $::repository build work test_powerup]
    expect_error {loop::write_deck $folder {} {} {powerup {ramp 200e-9 enable 206e-9}}} {*needs the logic*}
}

# DISABLED SUPPLY

# 10 uA with spikes of 0.1 and 0.2 pC in the cycle before enable at 45.01 ns,
# one of 0.1 pC before that cycle, 1 mA on the ramp and 3 mA after the bias step
test powerup_disabled_supply_over_the_cycle_before_enable {
    set table [measure::read_table [file join $::cases powerup_disabled.txt]]
    set figures [loop::disabled_supply $table 1.8 10e-9]
    expect_close [dict get $figures disabled_ma] 0.04 1e-9
    expect_close [dict get $figures disabled_power_mw] 0.072 1e-9
    # half a cycle holds the larger spike alone
    expect_close [dict get [loop::disabled_supply $table 1.8 5e-9] disabled_ma] 0.05 1e-9
}

test powerup_disabled_supply_needs_a_settled_supply_and_bias_off {
    set table [measure::read_table [file join $::cases powerup_disabled.txt]]
    expect_error {loop::disabled_supply $table 1.8 30e-9} {*supply falls to 0*}
    expect_error {loop::disabled_supply $table 1.8 50e-9} {*no whole reference cycle*}
    expect_error {loop::disabled_supply $table 1.9 10e-9} {*below 0.99*}
    set biased [dict replace $table v(bias_en) [lmap value [dict get $table v(bias_en)] {expr {1.8}}]]
    expect_error {loop::disabled_supply $biased 1.8 10e-9} {*bias_en is high*}
}

test powerup_disabled_supply_rejects_bad_input {
    set table [measure::read_table [file join $::cases powerup_disabled.txt]]
    expect_error {loop::disabled_supply [dict remove $table i(vdd)] 1.8 10e-9} {*no column i(vdd)*}
    expect_error {loop::disabled_supply [dict remove $table v(vdd)] 1.8 10e-9} {*no column v(vdd)*}
    set twice [dict replace $table v(enable_level) [lreplace [dict get $table v(enable_level)] 8 8 1]]
    expect_error {loop::disabled_supply $twice 1.8 10e-9} {*rises 2 times*}
    set never [dict replace $table v(enable_level) [lmap value [dict get $table v(enable_level)] {expr {0}}]]
    expect_error {loop::disabled_supply $never 1.8 10e-9} {*rises 0 times*}
    expect_error {loop::disabled_supply $table high 10e-9} {*vdd*}
    expect_error {loop::disabled_supply $table 1.8 -10e-9} {*positive*}
}
