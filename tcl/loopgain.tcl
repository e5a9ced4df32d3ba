source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval loopgain {
    variable fref 100e6
    variable least_current 1e-6     ;# below this the bias has not started
}

proc loopgain::fail {caller message} {
    return -code error -level 2 "loopgain::$caller: $message"
}

# BANDWIDTH

# Exact -3 dB bandwidth of the sampled loop G/(z - 1 + G). Between G = 0.83
# and 1 the response stays above -3 dB up to half the reference, and from
# G = 1 on it never falls below 0 dB or the loop diverges. f_ref/2, the whole
# band a sampled loop has, is returned there, so that such a G fails any
# bandwidth limit.
proc loopgain::bandwidth {gain {fref {}}} {
    if {$fref eq {}} {
        set fref $::loopgain::fref
    }
    set gain [measure::to_double bandwidth gain $gain]
    set fref [measure::to_double bandwidth "reference frequency" $fref]
    if {!($gain > 0)} {
        fail bandwidth "loop gain $gain is not positive, the loop does not correct its error"
    }
    if {!($fref > 0)} {
        fail bandwidth "reference frequency $fref is not positive"
    }
    if {$gain >= 1} {
        return [expr {$fref / 2.0}]
    }
    set pole [expr {1.0 - $gain}]
    set argument [expr {(1.0 + $pole * $pole - 2.0 * $gain * $gain) / (2.0 * $pole)}]
    if {$argument < -1} {
        return [expr {$fref / 2.0}]
    }
    return [expr {$fref / (2.0 * acos(-1)) * acos($argument)}]
}

proc loopgain::unstable {gain} {
    return [expr {$gain >= 2}]
}

# OSCILLATOR GAIN

# Slope of the period against the control voltage at each voltage: one-sided
# at the two ends, central inside. volts must rise.
proc loopgain::slopes {volts periods} {
    set volts [measure::numbers slopes volts $volts]
    set periods [measure::numbers slopes periods $periods]
    measure::same_length slopes volts $volts periods $periods
    measure::at_least slopes volts $volts 2
    measure::increasing slopes volts $volts
    foreach period $periods {
        if {!($period > 0)} {
            fail slopes "period $period is not positive"
        }
    }
    set last [expr {[llength $volts] - 1}]
    set result {}
    for {set index 0} {$index <= $last} {incr index} {
        set low [expr {max($index - 1, 0)}]
        set high [expr {min($index + 1, $last)}]
        lappend result [expr {([lindex $periods $high] - [lindex $periods $low]) /
            ([lindex $volts $high] - [lindex $volts $low])}]
    }
    return $result
}

# Linear interpolation of ys at x, inside the range of xs (which must rise).
proc loopgain::interpolate {xs ys x} {
    set xs [measure::numbers interpolate xs $xs]
    set ys [measure::numbers interpolate ys $ys]
    set x [measure::to_double interpolate x $x]
    measure::same_length interpolate xs $xs ys $ys
    measure::at_least interpolate xs $xs 2
    measure::increasing interpolate xs $xs
    set margin [expr {1e-9 * ([lindex $xs end] - [lindex $xs 0])}]
    if {$x < [lindex $xs 0] - $margin || $x > [lindex $xs end] + $margin} {
        fail interpolate "$x is outside [lindex $xs 0] to [lindex $xs end]"
    }
    set x [expr {min(max($x, [lindex $xs 0]), [lindex $xs end])}]
    for {set index 1} {$index < [llength $xs] - 1} {incr index} {
        if {$x <= [lindex $xs $index]} break
    }
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys $index]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# LOOP GAIN

# G = N K_T I_cp / C. A stable ring speeds up with vctrl, so its period slope
# is negative and enters with its sign reversed. A period that rises with
# vctrl gives a negative G, which the bandwidth refuses.
proc loopgain::gain {n slope current capacitance} {
    if {![regexp {^[1-9][0-9]*$} $n]} {
        fail gain "N must be a positive integer, got \"$n\""
    }
    set slope [measure::to_double gain slope $slope]
    set current [measure::to_double gain current $current]
    set capacitance [measure::to_double gain capacitance $capacitance]
    if {!($current > 0)} {
        fail gain "pump current $current is not positive"
    }
    if {!($capacitance > 0)} {
        fail gain "capacitance $capacitance is not positive"
    }
    return [expr {-$n * $slope * $current / $capacitance}]
}

# Point of the largest G. points: dicts with at least a gain key. The first
# of equal points is kept.
proc loopgain::largest {points} {
    return [extreme largest $points 1]
}

proc loopgain::smallest {points} {
    return [extreme smallest $points -1]
}

proc loopgain::extreme {caller points sign} {
    if {[catch {llength $points} count] || $count == 0} {
        fail $caller "no points"
    }
    set found {}
    set index 0
    foreach point $points {
        if {[catch {dict get $point gain} value]} {
            fail $caller "point $index has no gain"
        }
        set value [measure::to_double $caller "gain of point $index" $value]
        if {$found eq {} || $sign * $value > $sign * $best} {
            set found $point
            set best $value
        }
        incr index
    }
    return $found
}

# PUMP

# Code whose DN current is nearest the UP current. down: the DN current of
# every code, code 0 first.
proc loopgain::balance_code {up down} {
    set up [measure::to_double balance_code up $up]
    set down [measure::numbers balance_code down $down]
    measure::at_least balance_code down $down 1
    if {!($up > 0)} {
        fail balance_code "UP current $up is not positive"
    }
    set found 0
    set code 0
    foreach current $down {
        if {abs($current - $up) < abs([lindex $down $found] - $up)} {
            set found $code
        }
        incr code
    }
    return $found
}

# Mean change of the DN current from one code to the next, as a share of the
# current at the lower code.
proc loopgain::trim_step {down} {
    set down [measure::numbers trim_step down $down]
    measure::at_least trim_step down $down 2
    set total 0.0
    foreach low [lrange $down 0 end-1] high [lrange $down 1 end] {
        if {!($low > 0)} {
            fail trim_step "DN current $low is not positive"
        }
        set total [expr {$total + ($high - $low) / $low}]
    }
    return [expr {$total / ([llength $down] - 1)}]
}

# The pump's current in the loop: the larger of UP and DN, so that G is not
# understated. A current below least_current means a dead bias.
proc loopgain::pump_current {up down} {
    variable least_current
    set up [measure::to_double pump_current up $up]
    set down [measure::to_double pump_current down $down]
    foreach {name value} [list UP $up DN $down] {
        if {!($value >= $least_current)} {
            fail pump_current "$name current $value is below $least_current A, the bias has not started"
        }
    }
    return [expr {max($up, $down)}]
}

# Pump entry at a control voltage. pump: entries {volts up down}, with down
# the DN current of every code.
proc loopgain::pump_at {pump volts} {
    set volts [measure::to_double pump_at volts $volts]
    foreach entry $pump {
        if {[llength $entry] != 3} {
            fail pump_at "entry \"$entry\" is not {volts up down}"
        }
        lassign $entry level up down
        if {abs([measure::to_double pump_at "entry voltage" $level] - $volts) < 1e-6} {
            return [list $up $down]
        }
    }
    fail pump_at "no pump currents at $volts V"
}

# CAPACITANCE

# C = Im(Y) / (2 pi f) from the imaginary part of the current that a unit AC
# source drives into the node.
proc loopgain::capacitance {frequency imaginary} {
    set frequency [measure::to_double capacitance frequency $frequency]
    set imaginary [measure::to_double capacitance "imaginary current" $imaginary]
    if {!($frequency > 0)} {
        fail capacitance "frequency $frequency is not positive"
    }
    set result [expr {$imaginary / (2.0 * acos(-1) * $frequency)}]
    if {!($result > 0)} {
        fail capacitance "the node is not capacitive (Im(Y) = $imaginary S)"
    }
    return $result
}

# POINTS

# G at every ratio, at each window voltage and at its lock voltage.
#   levels        window voltages, rising
#   locks         N -> {band vlock}
#   ring          band -> periods at the levels
#   pump          entries {volts up down} at the levels and the lock voltages
#   capacitances  C at the levels
# Each point is a dict: n band volts lock (1 at the lock voltage) code slope
# current capacitance gain bandwidth. The trim code of a ratio balances DN
# and UP at its lock voltage and holds over the window.
proc loopgain::points {levels locks ring pump capacitances} {
    set levels [measure::numbers points levels $levels]
    set capacitances [measure::numbers points capacitances $capacitances]
    measure::same_length points levels $levels capacitances $capacitances
    if {[catch {dict size $locks} count] || $count == 0} {
        fail points "no lock points"
    }
    set result {}
    dict for {n lock} $locks {
        if {[llength $lock] != 2} {
            fail points "lock point of N = $n is not {band vlock}"
        }
        lassign $lock band vlock
        if {![dict exists $ring $band]} {
            fail points "no periods of band $band"
        }
        set slopes [slopes $levels [dict get $ring $band]]
        lassign [pump_at $pump $vlock] up down
        set code [balance_code $up $down]

        set voltages [concat $levels [list $vlock]]
        foreach volts $voltages lock [concat [lrepeat [llength $levels] 0] 1] {
            lassign [pump_at $pump $volts] up down
            set current [pump_current $up [lindex $down $code]]
            set slope [interpolate $levels $slopes $volts]
            set capacitance [interpolate $levels $capacitances $volts]
            set value [gain $n $slope $current $capacitance]
            lappend result [dict create n $n band $band volts $volts lock $lock code $code slope $slope \
                current $current capacitance $capacitance gain $value bandwidth [bandwidth $value]]
        }
    }
    return $result
}
