source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

namespace eval delay_line {
    variable bands {0 1 2 3 4 5 6 7}
    variable steps {6 7 8 9 10 11 12}   ;# vctrl in tenths of a volt
    variable settle_rises 5             ;# rises dropped while the ring and its bias settle
    variable least_rises 15             ;# rises that must remain after settling
    variable most_drift 0.005           ;# change of the mean period from the first to the second half of a settled run
    variable supply_ends {171 189}      ;# supply range in hundredths of a volt
    variable count_share 1.6            ;# one count in 64 of the band search, in percent, rounded up
    variable nearest_slack 0.01         ;# share of 800 MHz by which the drift point may miss the nearest grid point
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
    set falls {}
    foreach fall [measure::crossings $times $fb $half fall] {
        if {$fall > [lindex $rises 0]} {
            lappend falls $fall
        }
    }
    if {[llength $rises] < $least_rises} {
        error "$path: [llength $rises] rises after settling, needs $least_rises"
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

# SWEEP FIGURES

# Slope of the ring period against vctrl at one step of a band, in s/V. The
# period falls as vctrl rises, so the slope is negative in a working band.
proc delay_line::period_slope {frequencies index step_volts} {
    set last [expr {[llength $frequencies] - 1}]
    if {$last < 1} {
        error "period_slope: needs at least two control steps"
    }
    set low [expr {max($index - 1, 0)}]
    set high [expr {min($index + 1, $last)}]
    set period_low [expr {1.0 / [lindex $frequencies $low]}]
    set period_high [expr {1.0 / [lindex $frequencies $high]}]
    return [expr {($period_high - $period_low) / (($high - $low) * $step_volts)}]
}

# K_T over the ring period at one step of a band, per volt. It sets the loop
# gain G = N K_T I_cp / C together with N T_ring = T_ref.
proc delay_line::relative_gain {frequencies index step_volts} {
    return [expr {-[period_slope $frequencies $index $step_volts] * [lindex $frequencies $index]}]
}

# Band and step of the point whose frequency is nearest the target.
proc delay_line::nearest {grid target} {
    set best {}
    dict for {band frequencies} $grid {
        set index 0
        foreach frequency $frequencies {
            set distance [expr {abs($frequency - $target)}]
            if {$best eq {} || $distance < [lindex $best 0]} {
                set best [list $distance $band $index]
            }
            incr index
        }
    }
    if {$best eq {}} {
        error "nearest: empty grid"
    }
    return [lrange $best 1 2]
}

proc delay_line::rising {values} {
    foreach earlier [lrange $values 0 end-1] later [lrange $values 1 end] {
        if {$later <= $earlier} {
            return 0
        }
    }
    return 1
}

# SUPPLY DRIFT

# Frequency span over the corner's supply and both ends of the supply range, as
# a share of the frequency at the corner's supply, in percent. A loop may lock at
# one end of the range and see the supply move to the other.
proc delay_line::drift_pct {nominal low high} {
    foreach what {nominal low high} {
        set value [measure::to_double drift_pct "$what frequency" [set $what]]
        if {!($value > 0)} {
            error "drift_pct: $what frequency $value is not positive"
        }
        set $what $value
    }
    return [expr {100.0 * (max($nominal, $low, $high) - min($nominal, $low, $high)) / $nominal}]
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

# Figures of the drift runs that the deck made at its point nearest 800 MHz.
# The point must be among the nearest of the grid.
proc delay_line::supply_drift {directory vdd grid} {
    variable steps
    variable supply_ends
    variable nearest_slack

    set paths [glob -nocomplain -directory $directory drift_b*_v*_nominal.txt]
    if {[llength $paths] != 1} {
        error "supply_drift: [llength $paths] sets of drift runs in $directory, needs 1"
    }
    set path [lindex $paths 0]
    if {![regexp {drift_b([0-7])_v([0-9]+)_nominal\.txt$} $path -> band step] || [lsearch $steps $step] < 0} {
        error "supply_drift: $path names no point of the grid"
    }
    if {![dict exists $grid $band]} {
        error "supply_drift: band $band is not in the grid"
    }
    set chosen [lindex [dict get $grid $band] [lsearch $steps $step]]
    lassign [nearest $grid 800e6] best_band best_index
    set best [lindex [dict get $grid $best_band] $best_index]
    if {abs($chosen - 800e6) > abs($best - 800e6) + $nearest_slack * 800e6} {
        error [format "supply_drift: the deck ran band %d at %.1f V (%.1f MHz), but band %d at %.1f V (%.1f MHz) is nearer 800 MHz" \
            $band [expr {$step / 10.0}] [expr {$chosen / 1e6}] \
            $best_band [expr {[lindex $steps $best_index] / 10.0}] [expr {$best / 1e6}]]
    }

    set stem [file join $directory drift_b${band}_v${step}]
    set nominal [dict get [run_figures ${stem}_nominal.txt $vdd] frequency]
    lassign $supply_ends low_end high_end
    set low [dict get [run_figures ${stem}_s${low_end}.txt [expr {$low_end / 100.0}]] frequency]
    set high [dict get [run_figures ${stem}_s${high_end}.txt [expr {$high_end / 100.0}]] frequency]
    return [dict create band $band vctrl [expr {$step / 10.0}] nominal $nominal low $low high $high \
        drift [drift_pct $nominal $low $high]]
}

# MAIN

proc delay_line::main {directory vdd} {
    variable bands
    variable steps
    variable supply_ends

    set grid {}
    set ranges {}
    set duty_error 0.0
    set monotonic 1
    foreach band $bands {
        set frequencies {}
        foreach step $steps {
            set run [run_figures [file join $directory fb_b${band}_v${step}.txt] $vdd]
            lappend frequencies [dict get $run frequency]
            dict set powers $band $step [dict get $run power]
            set duty_error [expr {max($duty_error, abs([dict get $run duty] - 50.0))}]
        }
        dict set grid $band $frequencies
        set low [tcl::mathfunc::min {*}$frequencies]
        set high [tcl::mathfunc::max {*}$frequencies]
        lappend ranges [list $low $high]
        set monotonic [expr {$monotonic && [rising $frequencies]}]
        set listing {}
        foreach frequency $frequencies {
            lappend listing [format %.1f [expr {$frequency / 1e6}]]
        }
        puts [format "band %d: %.1f to %.1f MHz, ratio %.3f (%s MHz from 0.6 to 1.2 V)" $band \
            [expr {$low / 1e6}] [expr {$high / 1e6}] \
            [expr {[lindex $frequencies end] / [lindex $frequencies 0]}] [join $listing " "]]
    }

    set all [concat {*}[dict values $grid]]
    set f_low [tcl::mathfunc::min {*}$all]
    set f_high [tcl::mathfunc::max {*}$all]
    set overlap [measure::band_overlap $ranges]

    lassign [nearest $grid 800e6] band index
    set frequencies [dict get $grid $band]
    set slope [period_slope $frequencies $index 0.1]
    set step [lindex $steps $index]
    set power [dict get $powers $band $step]
    puts [format "nearest 800 MHz: band %d at vctrl %.1f V, %.1f MHz" $band [expr {$step / 10.0}] \
        [expr {[lindex $frequencies $index] / 1e6}]]

    # K_T over the whole window of the band that holds 800 MHz at mid-window
    set middle [lsearch $steps 9]
    set best {}
    dict for {candidate values} $grid {
        set distance [expr {abs([lindex $values $middle] - 800e6)}]
        if {$best eq {} || $distance < [lindex $best 0]} {
            set best [list $distance $candidate]
        }
    }
    set mid_band [lindex $best 1]
    set slopes {}
    for {set index 0} {$index < [llength $steps]} {incr index} {
        lappend slopes [expr {-[period_slope [dict get $grid $mid_band] $index 0.1] * 1e9}]
    }
    puts [format "band %d holds 800 MHz at mid-window: K_T %s ns/V from 0.6 to 1.2 V" $mid_band \
        [join [lmap value $slopes {format %.3f $value}] " "]]

    # K_T / T_ring wherever a band can lock, 500 to 800 MHz
    set gains {}
    dict for {candidate values} $grid {
        for {set index 0} {$index < [llength $steps]} {incr index} {
            set frequency [lindex $values $index]
            if {$frequency >= 500e6 && $frequency <= 800e6} {
                lappend gains [relative_gain $values $index 0.1]
            }
        }
    }
    if {[llength $gains] == 0} {
        error "no point of the grid lies between 500 and 800 MHz"
    }

    set drift [supply_drift $directory $vdd $grid]
    set nominal [dict get $drift nominal]
    lassign $supply_ends low_end high_end
    puts [format "supply drift at band %d, vctrl %.1f V: %.1f MHz, %+.2f%% at %.2f V, %+.2f%% at %.2f V" \
        [dict get $drift band] [dict get $drift vctrl] [expr {$nominal / 1e6}] \
        [expr {100.0 * ([dict get $drift low] - $nominal) / $nominal}] [expr {$low_end / 100.0}] \
        [expr {100.0 * ([dict get $drift high] - $nominal) / $nominal}] [expr {$high_end / 100.0}]]

    puts [format "f_low_mhz = %.2f" [expr {$f_low / 1e6}]]
    puts [format "f_high_mhz = %.2f" [expr {$f_high / 1e6}]]
    puts [format "overlap_pct = %.2f" $overlap]
    puts [format "kt_ns_per_v = %.4f" [expr {-$slope * 1e9}]]
    puts [format "kt_band_min_ns_per_v = %.4f" [tcl::mathfunc::min {*}$slopes]]
    puts [format "kt_band_max_ns_per_v = %.4f" [tcl::mathfunc::max {*}$slopes]]
    puts [format "tuning_ratio = %.4f" [expr {[lindex $frequencies end] / [lindex $frequencies 0]}]]
    puts [format "monotonic = %d" $monotonic]
    puts [format "fb_duty_error_pct = %.3f" $duty_error]
    puts [format "ring_power_mw = %.4f" [expr {$power * 1e3}]]
    puts [format "kt_per_period_min_per_v = %.4f" [tcl::mathfunc::min {*}$gains]]
    puts [format "kt_per_period_max_per_v = %.4f" [tcl::mathfunc::max {*}$gains]]
    puts [format "drift_pct = %.3f" [dict get $drift drift]]
    puts [format "hold_margin_pct = %.3f" [hold_margin_pct $overlap [dict get $drift drift]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists env($name)]} {
                error "$name is not set"
            }
        }
        delay_line::main $env(SIGNOFF_DIR) [measure::to_double delay_line SIGNOFF_VDD $env(SIGNOFF_VDD)]
    } message]} {
        puts stderr "delay_line.tcl: $message"
        exit 1
    }
}
