set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spice.tcl]
source [file join $root tcl rtl.tcl]

namespace eval delay_line {
    variable root $::root
    variable bands {0 1 2 3 4 5 6 7}
    variable window {0.6 1.2}           ;# control window, volts
    variable ratios {5 6 7 8}
    variable tref 10e-9
    variable search_cycles 64
    variable pass_count [rtl::parameter PASS_COUNT]     ;# the logic's search threshold, 64 (1 + D) rounded up
    variable band0_count [rtl::parameter BAND0_COUNT]
    # Drift runs at 1.71 V on ff with high passives take about four rises to
    # settle from the operating point, and with two dropped they moved 0.54%
    # between the halves of the run.
    variable settle_rises 4             ;# rises dropped while the ring settles
    variable least_rises 8              ;# rises that must remain after settling
    variable most_drift 0.005           ;# change of the mean period from the first to the second half of a run
    variable supply_ends {1.71 1.89}
    variable temperature_ends {-40 125}
    variable count_share 1.6            ;# one count in 64 of the band search, in percent, rounded up
    variable steps_per_cycle 50
}

proc delay_line::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq {}} {
        error "delay_line: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

# ONE RUN

# Frequency, duty and power of one run, from the rises after settling.
proc delay_line::run_figures {path vdd} {
    variable settle_rises
    variable least_rises
    variable most_drift

    set table [measure::read_table $path]
    set times [measure::column $table time]
    set fb [measure::column $table fb]
    set supply [measure::column $table supply]

    set half [expr {$vdd / 2.0}]
    set rises [lrange [measure::crossings $times $fb $half rise] $settle_rises end]
    if {[llength $rises] < $least_rises} {
        error "$path: [llength $rises] rises after settling, needs $least_rises"
    }
    set falls {}
    foreach fall [measure::crossings $times $fb $half fall] {
        if {$fall > [lindex $rises 0]} {
            lappend falls $fall
        }
    }

    set frequency [measure::frequency $rises]
    set middle [expr {[llength $rises] / 2}]
    set early [measure::frequency [lrange $rises 0 $middle]]
    set late [measure::frequency [lrange $rises $middle end]]
    set drift [expr {abs($late - $early) / $frequency}]
    if {$drift > $most_drift} {
        error "$path: frequency moved [format %.2f [expr {100 * $drift}]]% within the run, the ring has not settled"
    }
    set duty [measure::duty $rises $falls]
    set power [expr {$vdd * [measure::mean_between $times $supply [lindex $rises 0] [lindex $rises end]]}]
    return [dict create frequency $frequency duty $duty power $power]
}

# LOCK POINTS

# The logic's band search: the slowest band whose frequency at vpre gives at
# least pass_count terminal counts in 64 reference cycles, or band 0 from 64
# counts. tops: band -> frequency at vpre. Returns the band, or an error when
# none passes.
proc delay_line::search_band {tops n} {
    variable tref
    variable search_cycles
    variable pass_count
    variable band0_count
    if {![regexp {^[1-9][0-9]*$} $n]} {
        error "search_band: N must be a positive integer, got \"$n\""
    }
    set found {}
    dict for {band frequency} $tops {
        set frequency [measure::to_double search_band "frequency of band $band" $frequency]
        set counts [expr {$frequency / $n * $search_cycles * $tref}]
        set needed [expr {$band == 0 ? $band0_count : $pass_count}]
        if {$counts >= $needed && ($found eq {} || $band > $found)} {
            set found $band
        }
    }
    if {$found eq {}} {
        error "search_band: no band reaches the count for N = $n"
    }
    return $found
}

# Control voltage at which a band runs at the target frequency, from its
# frequencies at the two ends of the window, linear in the period.
proc delay_line::lock_voltage {low_volts low_frequency high_volts high_frequency target} {
    foreach name {low_volts low_frequency high_volts high_frequency target} {
        set $name [measure::to_double lock_voltage $name [set $name]]
    }
    if {!($low_frequency > 0 && $high_frequency > $low_frequency && $target > 0)} {
        error "lock_voltage: frequencies must be positive and rise over the window"
    }
    set slope [expr {(1.0 / $high_frequency - 1.0 / $low_frequency) / ($high_volts - $low_volts)}]
    set volts [expr {$low_volts + (1.0 / $target - 1.0 / $low_frequency) / $slope}]
    return [expr {min($high_volts, max($low_volts, $volts))}]
}

# Frequency of a band at a control voltage, from its frequencies at the two
# ends of the window, linear in the period as lock_voltage is.
proc delay_line::frequency_at {low_volts low_frequency high_volts high_frequency volts} {
    foreach name {low_volts low_frequency high_volts high_frequency volts} {
        set $name [measure::to_double frequency_at $name [set $name]]
    }
    if {!($low_frequency > 0 && $high_frequency > 0 && $high_volts != $low_volts)} {
        error "frequency_at: frequencies must be positive at two different voltages"
    }
    set slope [expr {(1.0 / $high_frequency - 1.0 / $low_frequency) / ($high_volts - $low_volts)}]
    return [expr {1.0 / (1.0 / $low_frequency + $slope * ($volts - $low_volts))}]
}

# DRIFT

# Frequency span over the runs of one lock point, as a share of the frequency
# at the corner's own supply and temperature, in percent. A loop may lock at
# any of these conditions and see them move to any other.
proc delay_line::drift_pct {nominal others} {
    set nominal [measure::to_double drift_pct nominal $nominal]
    set values [measure::numbers drift_pct others $others]
    measure::at_least drift_pct others $values 1
    lappend values $nominal
    foreach value $values {
        if {!($value > 0)} {
            error "drift_pct: frequency $value is not positive"
        }
    }
    return [expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $nominal}]
}

# A band found by the search still holds lock when the overlap covers a drift
# D of both neighbours plus one count: 2 D + D^2 + one count in 64.
proc delay_line::hold_margin_pct {overlap drift} {
    variable count_share
    set overlap [measure::to_double hold_margin_pct overlap $overlap]
    set drift [measure::to_double hold_margin_pct drift $drift]
    if {$drift < 0} {
        error "hold_margin_pct: drift $drift is negative"
    }
    set share [expr {$drift / 100.0}]
    return [expr {$overlap - 100.0 * (2.0 * $share + $share * $share) - $count_share}]
}

# Supply and temperature of the drift runs: every corner of the two ranges
# that differs from the corner's own.
proc delay_line::drift_conditions {vdd temperature} {
    variable supply_ends
    variable temperature_ends
    set result {}
    foreach supply $supply_ends {
        foreach temp $temperature_ends {
            if {abs($supply - $vdd) < 1e-6 && abs($temp - $temperature) < 1e-6} continue
            lappend result [list $supply $temp]
        }
    }
    return $result
}

# DECKS
# One deck runs its points one after another. The temperature is set after
# reset, because reset brings back the header's .temp. Each point is a dict with
# file, band, vctrl, supply and temp. A ring period taken from an earlier run
# sets the step (step_from, a control variable), scaled by step_scale, and the
# length (length_scale periods of that variable). A point may keep its own
# period in a control variable (keep).

proc delay_line::deck {path points {first_estimate 1}} {
    variable root
    variable steps_per_cycle
    variable settle_rises
    variable least_rises
    set template [spice::read_file [file join $root bench delay_line.spice]]
    set template [string map [list {$ROOT} $root] $template]
    set body [string range $template 0 [expr {[string last .end $template] - 1}]]
    set lines [list [string trimright $body] \
        ".include \"[setting HEADER]\"" ".include \"[setting NETLIST]\"" \
        .control "set wr_singlescale" "set wr_vecnames"]
    set rises [expr {$settle_rises + $least_rises}]

    if {$first_estimate} {
        # band 0 at the top of the window is the fastest point of all
        lappend lines "alterparam vctrl_set=1.2" reset "tran 20p 12n" \
            "let half = v(vdd)\[0\]/2" \
            "meas tran estimate_a when v(fb)=\$&half rise=3" \
            "meas tran estimate_b when v(fb)=\$&half rise=6" \
            "let estimate = (estimate_b - estimate_a)/3" \
            "set top = \"\$&estimate\"" \
            "let vpre_level = v(vpre)\[0\]" "print vpre_level" "destroy all"
    }
    set index 0
    foreach point $points {
        dict with point {}
        lappend lines "* [file tail $file]" \
            "alterparam b2=[expr {($band >> 2) & 1}]" "alterparam b1=[expr {($band >> 1) & 1}]" \
            "alterparam b0=[expr {$band & 1}]" "alterparam vctrl_set=$vctrl" "alterparam supply=$supply" \
            reset "option temp=$temp" \
            "let tstep = $step_from*$step_scale/$steps_per_cycle" \
            "let tstop = [expr {$rises + 2}]*$step_from*$length_scale" \
            "tran \$&tstep \$&tstop 0 \$&tstep" \
            "let fb = v(fb)" "let supply = -i(vring)" "wrdata $file fb supply"
        if {[dict exists $point keep]} {
            lappend lines "let half = v(vdd)\[0\]/2" \
                "meas tran first_$index when v(fb)=\$&half rise=$settle_rises" \
                "meas tran last_$index when v(fb)=\$&half rise=$rises" \
                "let period_$index = (last_$index - first_$index)/$least_rises" \
                "set $keep = \"\$&period_$index\""
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines .endc .end
    spice::write_file $path [join $lines \n]\n
    return $path
}

# MAIN

proc delay_line::main {} {
    variable bands
    variable window
    variable ratios
    variable tref
    variable supply_ends

    set folder [setting DIR]
    set vdd [measure::to_double delay_line SIGNOFF_VDD [setting VDD]]
    set temperature [measure::to_double delay_line SIGNOFF_TEMP [setting TEMP]]
    lassign $window bottom top

    # GRID
    # Each band at the top of the window, then at its bottom. A band's top run
    # takes its step from the top of the band before, which is faster, and
    # runs long enough for a band up to 1.3 times slower; its bottom run takes
    # its own top period and allows a tuning ratio of up to 1.9.
    set points {}
    foreach band $bands {
        lappend points [dict create file top_b$band.txt band $band vctrl $top supply $vdd temp $temperature \
            step_from {$top} step_scale 1 length_scale 1.3 keep top]
        lappend points [dict create file bottom_b$band.txt band $band vctrl $bottom supply $vdd temp $temperature \
            step_from {$top} step_scale 1 length_scale 1.9]
    }
    set log [spice::run [deck [file join $folder grid.sp] $points]]
    set vpre [dict get [spice::values $log vpre_level] vpre_level]

    set ranges {}
    set tops {}
    set bottoms {}
    set duty_error 0.0
    foreach band $bands {
        set high [run_figures [file join $folder top_b$band.txt] $vdd]
        set low [run_figures [file join $folder bottom_b$band.txt] $vdd]
        dict set tops $band [dict get $high frequency]
        dict set bottoms $band [dict get $low frequency]
        lappend ranges [list [dict get $low frequency] [dict get $high frequency]]
        foreach run [list $high $low] {
            set duty_error [expr {max($duty_error, abs([dict get $run duty] - 50.0))}]
        }
        puts [format "band %d: %.1f MHz at %.1f V, %.1f MHz at %.1f V, ratio %.3f" $band \
            [expr {[dict get $low frequency] / 1e6}] $bottom [expr {[dict get $high frequency] / 1e6}] $top \
            [expr {[dict get $high frequency] / [dict get $low frequency]}]]
    }
    set f_low [tcl::mathfunc::min {*}[dict values $bottoms]]
    set f_high [tcl::mathfunc::max {*}[dict values $tops]]
    set overlap [measure::band_overlap $ranges]

    # LOCK POINTS AND DRIFT
    # Each ratio's band from the search rule and its lock voltage, run at the
    # corner's own supply and temperature and at every other corner of the two
    # ranges, all with the step of its lock frequency.
    set searched {}
    foreach band $bands {
        dict set searched $band [frequency_at $bottom [dict get $bottoms $band] $top [dict get $tops $band] $vpre]
    }
    set decks {}
    set locks {}
    foreach n $ratios {
        set band [search_band $searched $n]
        set target [expr {$n / $tref}]
        set vlock [format %.4f [lock_voltage $bottom [dict get $bottoms $band] $top [dict get $tops $band] $target]]
        dict set locks $n [list $band $vlock]
        set period [format %.6e [expr {1.0 / $target}]]
        set points [list [dict create file lock_n$n.txt band $band vctrl $vlock supply $vdd temp $temperature \
            step_from $period step_scale 0.9 length_scale 1.15]]
        foreach condition [drift_conditions $vdd $temperature] {
            lassign $condition supply temp
            lappend points [dict create file lock_n${n}_s[string map {. p} $supply]_t$temp.txt band $band \
                vctrl $vlock supply $supply temp $temp step_from $period step_scale 0.9 length_scale 1.15]
        }
        lappend decks [deck [file join $folder lock_n$n.sp] $points 0]
    }
    spice::run_all $decks

    set worst_drift 0.0
    foreach n $ratios {
        lassign [dict get $locks $n] band vlock
        set nominal [run_figures [file join $folder lock_n$n.txt] $vdd]
        set others {}
        set listing {}
        foreach condition [drift_conditions $vdd $temperature] {
            lassign $condition supply temp
            set run [run_figures [file join $folder lock_n${n}_s[string map {. p} $supply]_t$temp.txt] $supply]
            lappend others [dict get $run frequency]
            lappend listing [format "%+.2f%% at %.2f V %g C" \
                [expr {100.0 * ([dict get $run frequency] / [dict get $nominal frequency] - 1)}] $supply $temp]
        }
        set drift [drift_pct [dict get $nominal frequency] $others]
        set worst_drift [expr {max($worst_drift, $drift)}]
        puts [format "lock point of ratio %d: band %d, vlock %.3f V, %.1f MHz; %s" $n $band $vlock \
            [expr {[dict get $nominal frequency] / 1e6}] [join $listing ", "]]
        puts "band_n$n = $band"
        puts [format "vlock_n%d = %.4f" $n $vlock]
        puts [format "drift_n%d_pct = %.3f" $n $drift]
        if {$n == 8} {
            set power [dict get $nominal power]
        }
    }

    puts [format "vpre = %.4f" $vpre]
    puts [format "f_low_mhz = %.2f" [expr {$f_low / 1e6}]]
    puts [format "f_high_mhz = %.2f" [expr {$f_high / 1e6}]]
    puts [format "overlap_pct = %.2f" $overlap]
    puts [format "fb_duty_error_pct = %.3f" $duty_error]
    puts [format "ring_power_mw = %.4f" [expr {$power * 1e3}]]
    puts [format "drift_pct = %.3f" $worst_drift]
    puts [format "hold_margin_pct = %.3f" [hold_margin_pct $overlap $worst_drift]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch delay_line::main message]} {
        puts stderr "delay_line.tcl: $message"
        exit 1
    }
}
