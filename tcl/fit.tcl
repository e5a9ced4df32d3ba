source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] offset.tcl]

namespace eval fit {}

proc fit::fail {caller message} {
    return -code error -level 2 "fit::$caller: $message"
}

# RING CURVE

# Polynomial through the points (xs, ys), in Lagrange's form, at each x of
# targets. Three points give the parabola and four the cubic.
proc fit::through {xs ys targets} {
    set xs [measure::numbers through xs $xs]
    set ys [measure::numbers through ys $ys]
    set targets [measure::numbers through targets $targets]
    measure::same_length through xs $xs ys $ys
    measure::at_least through xs $xs 2
    measure::increasing through xs [lsort -real $xs]
    set result {}
    foreach x $targets {
        set value 0.0
        foreach node $xs y $ys {
            set weight 1.0
            foreach other $xs {
                if {$other != $node} {
                    set weight [expr {$weight * ($x - $other) / ($node - $other)}]
                }
            }
            set value [expr {$value + $weight * $y}]
        }
        lappend result $value
    }
    return $result
}

# The four points of a band measured at the window's ends alone: its own ends,
# and inner points at the same share of the end-to-end rise as in the
# measured band nearest in code. shape: the four frequencies of that band.
proc fit::fill_band {bottom top shape} {
    set bottom [measure::to_double fill_band bottom $bottom]
    set top [measure::to_double fill_band top $top]
    set shape [measure::numbers fill_band shape $shape]
    if {[llength $shape] != 4} {
        fail fill_band "the shape has [llength $shape] frequencies, needs 4"
    }
    if {!($bottom > 0 && $top > $bottom)} {
        fail fill_band "the band must rise over the window ($bottom to $top Hz)"
    }
    set low [lindex $shape 0]
    set span [expr {[lindex $shape 3] - $low}]
    if {!($span > 0)} {
        fail fill_band "the shape does not rise over the window"
    }
    set result {}
    foreach value $shape {
        lappend result [expr {$bottom + ($top - $bottom) * ($value - $low) / $span}]
    }
    return $result
}

# The measured band nearest in code, the lower of two at equal distance.
proc fit::nearest_band {band measured} {
    if {![string is integer -strict $band]} {
        fail nearest_band "band \"$band\" is not an integer"
    }
    if {[llength $measured] == 0} {
        fail nearest_band "no measured band"
    }
    set found {}
    foreach code [lsort -integer $measured] {
        if {$found eq {} || abs($code - $band) < abs($found - $band)} {
            set found $code
        }
    }
    return $found
}

# PUMP

# DN current against the trim code by least squares: the current at code 16
# and the change a code as a share of it. down: the DN current of codes 0, 1,
# 2 and on.
proc fit::trim_line {down} {
    set down [measure::numbers trim_line down $down]
    measure::at_least trim_line down $down 2
    set count [llength $down]
    set mean_code [expr {($count - 1) / 2.0}]
    set mean_current [expr {[tcl::mathop::+ {*}$down] / double($count)}]
    set covariance 0.0
    set variance 0.0
    set code 0
    foreach current $down {
        set covariance [expr {$covariance + ($code - $mean_code) * ($current - $mean_current)}]
        set variance [expr {$variance + ($code - $mean_code) ** 2}]
        incr code
    }
    set slope [expr {$covariance / $variance}]
    set middle [expr {$mean_current + $slope * (16 - $mean_code)}]
    if {!($middle > 0)} {
        fail trim_line "DN current at code 16 is $middle A, not positive"
    }
    return [dict create dn16 $middle step [expr {$slope / $middle}]]
}

# Charge of each compare against its skew (fb after ref, seconds) as a line
# with a bend at zero skew, fitted by least squares: charge = intercept +
# up max(skew, 0) + down min(skew, 0). The slopes are the UP and DN currents.
proc fit::charge_slopes {skews charges} {
    lassign [offset::bend_fit fit::charge_slopes $skews $charges] intercept up down
    return [dict create intercept $intercept up $up down $down]
}

# PFD

# The skew at the PFD pins at which the model's tri-state PFD and pump give
# no net charge, less its static offset: the pump's share of the overlap.
# The later edge's pulse is the overlap, so the side of zero follows the
# larger current.
proc fit::pump_share {overlap up down} {
    set overlap [measure::to_double pump_share overlap $overlap]
    set up [measure::to_double pump_share up $up]
    set down [measure::to_double pump_share down $down]
    if {!($up > 0 && $down > 0)} {
        fail pump_share "currents must be positive (UP $up, DN $down)"
    }
    if {!($overlap > 0)} {
        fail pump_share "overlap $overlap is not positive"
    }
    if {$down >= $up} {
        return [expr {$overlap * ($down - $up) / $up}]
    }
    return [expr {$overlap * ($down - $up) / $down}]
}

# The model's static offset from the zero-charge skew measured at the PFD
# pins with the pump's own currents.
proc fit::offset {zero overlap up down} {
    set zero [measure::to_double offset zero $zero]
    return [expr {$zero - [pump_share $overlap $up $down]}]
}

# The model's early point at the PFD pins, from the skew at the pins where the
# transistors' early clears. The model's mux path skew is not the
# transistors', so a point that must hold at the mux output is moved by the
# difference of the two (mux the transistors' skew, skew the model's).
proc fit::early_offset {early mux skew} {
    set early [measure::to_double early_offset early $early]
    set mux [measure::to_double early_offset mux $mux]
    set skew [measure::to_double early_offset skew $skew]
    return [expr {$early + $mux - $skew}]
}

# The model's window is centred on its early point, so it takes the
# half-width of the measured one.
proc fit::window_half {edges} {
    if {[catch {llength $edges} count] || $count != 2} {
        fail window_half "edges must be a {low high} pair: \"$edges\""
    }
    lassign [measure::numbers window_half edges $edges] low high
    if {!($high > $low)} {
        fail window_half "the window $low to $high is empty"
    }
    return [expr {($high - $low) / 2.0}]
}

# AGREEMENT

# Largest gap between the model's and the transistors' phase error over the
# compared cycles, in percent of the transistors' first error (the step).
proc fit::agreement {model transistor} {
    set model [measure::numbers agreement model $model]
    set transistor [measure::numbers agreement transistor $transistor]
    measure::at_least agreement transistor $transistor 1
    measure::same_length agreement model $model transistor $transistor
    set step [expr {abs([lindex $transistor 0])}]
    if {!($step > 0)} {
        fail agreement "the first transistor error is zero, so there is no step"
    }
    set gap 0.0
    foreach a $model b $transistor {
        set gap [expr {max($gap, abs($a - $b))}]
    }
    return [expr {100.0 * $gap / $step}]
}

# COUNTER DELAYS

# Median delay from each event to the last cause before it, over the events
# that have one.
proc fit::delays_after {caller what causes events} {
    set causes [lsort -real [measure::numbers $caller "$what causes" $causes]]
    set delays {}
    foreach event [measure::numbers $caller "$what events" $events] {
        set index [lsearch -sorted -real -bisect $causes $event]
        if {$index < 0} continue
        set cause [lindex $causes $index]
        if {$cause == $event} {
            if {$index == 0} continue
            set cause [lindex $causes $index-1]
        }
        lappend delays [expr {$event - $cause}]
    }
    if {[llength $delays] < 2} {
        fail $caller "$what: [llength $delays] events after a cause, at least 2 needed"
    }
    set delays [lsort -real $delays]
    set middle [expr {[llength $delays] / 2}]
    return [expr {[llength $delays] % 2 ? [lindex $delays $middle]
        : ([lindex $delays $middle-1] + [lindex $delays $middle]) / 2.0}]
}

# The model's counter from the transistor counter's crossings (at half the
# supply unless named _20 or _80). The model sets a flop on the falling mux
# and clears it on the falling d1, then takes a gate delay to sel, selb and
# gate and a further tc delay to tc, and its outputs ramp over one edge time,
# so a half-supply crossing comes half an edge after its event. Only the sum
# of clock to q and gate reaches the pins, so it is split equally.
proc fit::counter_delays {edges} {
    foreach name {mux_fall d1_fall fb_rise sel_rise sel_fall selb_rise selb_fall gate_rise tc_rise sel_rise_20 sel_rise_80} {
        if {![dict exists $edges $name]} {
            fail counter_delays "no $name crossings"
        }
    }
    set rise [delays_after counter_delays "sel 20 to 80%" [dict get $edges sel_rise_20] [dict get $edges sel_rise_80]]
    set edge [expr {$rise / 0.6}]
    set opening {}
    foreach {what cause event} {"sel rise" mux_fall sel_rise "selb fall" mux_fall selb_fall
            "gate rise" mux_fall gate_rise "selb rise" d1_fall selb_rise} {
        lappend opening [delays_after counter_delays $what [dict get $edges $cause] [dict get $edges $event]]
    }
    set through [expr {([tcl::mathop::+ {*}$opening] / 4.0) - $edge / 2.0}]
    if {!($through > 0)} {
        fail counter_delays "the outputs come [format %.1f [expr {$through * 1e12}]] ps after their flops' clocks"
    }
    set sel_fall [delays_after counter_delays "sel fall" [dict get $edges d1_fall] [dict get $edges sel_fall]]
    set tc [delays_after counter_delays "tc rise" [dict get $edges fb_rise] [dict get $edges tc_rise]]
    return [dict create \
        phemul_counter_clock_to_q [expr {$through / 2.0}] \
        phemul_counter_gate [expr {$through / 2.0}] \
        phemul_counter_sel_fall [expr {max($sel_fall - $through / 2.0 - $edge / 2.0, 1e-12)}] \
        phemul_counter_tc [expr {max($tc - $through - $edge / 2.0, 1e-12)}] \
        phemul_counter_edge $edge]
}
