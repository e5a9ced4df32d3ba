source [file join [file dirname [info script]] .. tcl measure.tcl]

namespace eval buffer {
    variable runs {clk_b0 clk_b1 clk_b2 clk_b3 clk_b4 clk_b5 clk_b6 clk_b7 clk_f800}
    variable sample_runs {clk_b0 clk_b7}    ;# the ends of the tuning range, in a mismatch sample
    variable least_cycles 10
    variable gate_run clk_gate
    variable gate_windows 8     ;# en high windows in the gate run
    variable gate_latency 2.0   ;# periods from an en edge to the last pulse it may still change
}

# Only the second half of a run is used, after the ring has started and the
# controls have settled.
proc buffer::duty_of {table name level} {
    variable least_cycles
    set times [measure::column $table time]
    set values [measure::column $table $name]
    set start [expr {([lindex $times 0] + [lindex $times end]) / 2.0}]

    set rises {}
    foreach time [measure::crossings $times $values $level rise] {
        if {$time >= $start} {
            lappend rises $time
        }
    }
    if {[llength $rises] < $least_cycles + 1} {
        error "buffer: $name has [llength $rises] rises in the second half of the run, needs [expr {$least_cycles + 1}]"
    }
    set falls {}
    foreach time [measure::crossings $times $values $level fall] {
        if {$time > [lindex $rises 0]} {
            lappend falls $time
        }
    }
    return [measure::duty $rises $falls]
}

# A mismatch sample has a seed and the nominal run has none. The deck tells
# them apart by its mismatch switch and runs the same bands.
proc buffer::runs_of {seed} {
    variable runs
    variable sample_runs
    if {$seed eq {}} {
        return $runs
    }
    if {![string is integer -strict $seed]} {
        error "buffer: seed \"$seed\" is not an integer"
    }
    return $sample_runs
}

# Returns the largest |duty - 50| of clk_out and the largest change of duty
# from fb to clk_out, over the given runs, each in percent, then the duties
# of each run.
proc buffer::duty_errors {folder vdd runs} {
    set level [expr {$vdd / 2.0}]
    set worst_output {}
    set worst_added {}
    set duties {}
    foreach run $runs {
        set table [measure::read_table [file join $folder $run.txt]]
        set output [duty_of $table v(clk_out) $level]
        set input [duty_of $table v(fb) $level]
        dict set duties $run [list $input $output]
        set error [expr {abs($output - 50.0)}]
        set added [expr {abs($output - $input)}]
        if {$worst_output eq {} || $error > $worst_output} {
            set worst_output $error
        }
        if {$worst_added eq {} || $added > $worst_added} {
            set worst_added $added
        }
    }
    return [list $worst_output $worst_added $duties]
}

# GATE

# Counts swings of a waveform that leave one rail band and return to it
# without reaching the other: rises that pass low but turn back under it
# before reaching high, and falls the other way round.
proc buffer::runts {values low high} {
    set state {}
    set rising 0
    set falling 0
    foreach value $values {
        if {$value >= $high} {
            if {$state eq "falling"} {
                incr falling
            }
            set state high
        } elseif {$value <= $low} {
            if {$state eq "rising"} {
                incr rising
            }
            set state low
        } elseif {$state eq "low"} {
            set state rising
        } elseif {$state eq "high"} {
            set state falling
        }
    }
    return [list $rising $falling]
}

# Shortest high and shortest low pulse of clk_out while en toggles, each in
# percent of the ring period, measured at half the supply. A swing that
# turns back between 20% and 80% of the supply is a runt and reads as a pulse
# of zero. en must give gate_windows high windows whose rises, and whose
# falls, are spread over the ring cycle, and clk_out must follow every window.
proc buffer::gate_pulses {table vdd} {
    variable gate_windows
    variable gate_latency
    set level [expr {$vdd / 2.0}]
    set times [measure::column $table time]
    set output [measure::column $table v(clk_out)]
    set input [measure::column $table v(fb)]
    set enable [measure::column $table v(clk_en)]

    # en windows
    set en_rises [measure::crossings $times $enable $level rise]
    set en_falls [measure::crossings $times $enable $level fall]
    if {[llength $en_rises] < $gate_windows} {
        error "buffer: en rises [llength $en_rises] times, needs $gate_windows"
    }
    set all_rises $en_rises
    set en_rises [lrange $en_rises 0 [expr {$gate_windows - 1}]]
    set start [lindex $en_rises 0]
    set windows {}
    foreach rise $en_rises {
        set fall [measure::first_between $en_falls $rise {}]
        if {$fall eq {}} {
            error "buffer: en rises at $rise and never falls"
        }
        lappend windows [list $rise $fall]
    }
    foreach earlier [lrange $windows 0 end-1] later [lrange $windows 1 end] {
        if {[lindex $later 0] < [lindex $earlier 1]} {
            error "buffer: en windows overlap at [lindex $later 0]"
        }
    }

    # ring period
    set fb_rises [measure::crossings $times $input $level rise]
    set lengths {}
    foreach earlier [lrange $fb_rises 0 end-1] later [lrange $fb_rises 1 end] {
        if {$earlier >= $start} {
            lappend lengths [expr {$later - $earlier}]
        }
    }
    if {[llength $lengths] < 2 * $gate_windows} {
        error "buffer: fb has [llength $lengths] periods after en first rises, needs [expr {2 * $gate_windows}]"
    }
    set period [lindex [lsort -real $lengths] [expr {[llength $lengths] / 2}]]

    # phase spread
    foreach kind {rises falls} edges [list $en_rises [lmap window $windows {lindex $window 1}]] {
        set phases {}
        foreach edge $edges {
            set before {}
            foreach rise $fb_rises {
                if {$rise > $edge} break
                set before $rise
            }
            if {$before eq {}} {
                error "buffer: en $kind at $edge before the first fb rise"
            }
            lappend phases [expr {fmod(($edge - $before) / $period, 1.0)}]
        }
        set phases [lsort -real $phases]
        lappend phases [expr {[lindex $phases 0] + 1.0}]
        foreach earlier [lrange $phases 0 end-1] later [lrange $phases 1 end] {
            if {$later - $earlier < 1.0 / (2 * $gate_windows)} {
                error "buffer: en $kind are not spread over the ring cycle (phases [lrange $phases 0 end-1])"
            }
        }
    }

    # output follows en
    set rises [measure::crossings $times $output $level rise]
    set falls [measure::crossings $times $output $level fall]
    foreach window $windows {
        lassign $window rise fall
        set next [measure::first_between $all_rises $fall {}]
        if {$next eq {}} {
            set next [lindex $times end]
        }
        set latest [expr {$fall + $gate_latency * $period}]
        set first [measure::first_between $rises $rise {}]
        if {$first eq {} || $first > $latest} {
            error "buffer: clk_out gives no pulse for en high from $rise to $fall"
        }
        set stray [measure::first_between $rises $latest {}]
        if {$stray ne {} && $stray < $next} {
            error "buffer: clk_out rises at $stray, after en fell at $fall"
        }
    }

    # pulse widths
    set highs {}
    foreach rise $rises {
        if {$rise < $start} continue
        set fall [measure::first_between $falls $rise {}]
        if {$fall ne {}} {
            lappend highs [expr {$fall - $rise}]
        }
    }
    set lows {}
    foreach fall $falls {
        if {$fall < $start} continue
        set rise [measure::first_between $rises $fall {}]
        if {$rise ne {}} {
            lappend lows [expr {$rise - $fall}]
        }
    }
    if {[llength $highs] < $gate_windows} {
        error "buffer: clk_out has [llength $highs] whole pulses, needs $gate_windows"
    }
    set high [expr {100.0 * [tcl::mathfunc::min {*}$highs] / $period}]
    set low [expr {100.0 * [tcl::mathfunc::min {*}$lows] / $period}]

    # runts
    set after {}
    foreach time $times value $output {
        if {$time >= $start} {
            lappend after $value
        }
    }
    lassign [runts $after [expr {0.2 * $vdd}] [expr {0.8 * $vdd}]] rising falling
    if {$rising > 0} {
        set high 0.0
    }
    if {$falling > 0} {
        set low 0.0
    }
    return [list $high $low]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_SEED} {
        if {![info exists env($name)]} {
            puts stderr "buffer: $name is not set"
            exit 1
        }
    }
    set vdd [measure::to_double buffer vdd $env(SIGNOFF_VDD)]
    set runs [buffer::runs_of $env(SIGNOFF_SEED)]
    lassign [buffer::duty_errors $env(SIGNOFF_DIR) $vdd $runs] output added duties
    dict for {run pair} $duties {
        puts [format "%s: fb duty %.2f %%, clk_out duty %.2f %%" $run {*}$pair]
    }
    puts [format "duty_error_pct = %.3f" $output]
    puts [format "buffer_duty_added_pct = %.3f" $added]
    if {$env(SIGNOFF_SEED) ne {}} {
        exit 0
    }

    set gate_table [measure::read_table [file join $env(SIGNOFF_DIR) $buffer::gate_run.txt]]
    lassign [buffer::gate_pulses $gate_table $vdd] high low
    puts [format "gate_high_pct = %.2f" $high]
    puts [format "gate_low_pct = %.2f" $low]
    puts [format "gate_pulse_pct = %.2f" [expr {min($high, $low)}]]
}
