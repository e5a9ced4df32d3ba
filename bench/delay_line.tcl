source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

namespace eval delay_line {
    variable bands {0 1 2 3 4 5 6 7}
    variable steps {6 7 8 9 10 11 12}   ;# vctrl in tenths of a volt
    variable settle_rises 10            ;# rises dropped while the ring and its bias settle
    variable least_rises 20             ;# rises that must remain after settling
    variable most_drift 0.005           ;# change of the mean period from the first to the second half of a settled run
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
    set power [expr {$vdd * [mean_between $times $supply [lindex $rises 0] [lindex $rises end]]}]
    return [dict create frequency $frequency duty $duty power $power]
}

# Trapezoidal mean of ys over [start, stop]; the samples at the ends are interpolated.
proc delay_line::mean_between {xs ys start stop} {
    if {!($stop > $start)} {
        error "mean_between: empty interval $start to $stop"
    }
    if {$start < [lindex $xs 0] || $stop > [lindex $xs end]} {
        error "mean_between: interval $start to $stop outside the data"
    }
    set area 0.0
    set last_x {}
    set last_y {}
    foreach x $xs y $ys {
        if {$last_x ne {} && $x > $start && $last_x < $stop} {
            set left [expr {max($last_x, $start)}]
            set right [expr {min($x, $stop)}]
            set slope [expr {($y - $last_y) / ($x - $last_x)}]
            set y_left [expr {$last_y + $slope * ($left - $last_x)}]
            set y_right [expr {$last_y + $slope * ($right - $last_x)}]
            set area [expr {$area + 0.5 * ($y_left + $y_right) * ($right - $left)}]
        }
        set last_x $x
        set last_y $y
    }
    return [expr {$area / ($stop - $start)}]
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

# MAIN

proc delay_line::main {directory vdd} {
    variable bands
    variable steps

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
