source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval offset {
    variable floor 5e-12    ;# least offset a ratio divides by
}

proc offset::fail {caller message} {
    return -code error -level 2 "offset::$caller: $message"
}

# CHARGE PER COMPARE

# Charge of each compare from the control voltage sampled before it and
# before the next one.
proc offset::charges {samples capacitance} {
    set samples [measure::numbers charges samples $samples]
    set capacitance [measure::to_double charges capacitance $capacitance]
    if {!($capacitance > 0)} {
        fail charges "capacitance must be above 0, got $capacitance"
    }
    measure::at_least charges samples $samples 2
    set result {}
    foreach before [lrange $samples 0 end-1] after [lrange $samples 1 end] {
        lappend result [expr {$capacitance * ($after - $before)}]
    }
    return $result
}

# Skew at which the net charge of a compare is zero. The charge of a
# tri-state PFD and pump is linear in the skew with the UP current as slope
# on the positive side and the DN current on the negative side, so a line
# with a bend at zero skew is fitted to all the compares by least squares.
# Fitting all of them, rather than interpolating the two nearest, keeps the
# scatter of single compares out of the zero.
proc offset::zero_skew {skews charges} {
    set skews [measure::numbers zero_skew skews $skews]
    set charges [measure::numbers zero_skew charges $charges]
    measure::same_length zero_skew skews $skews charges $charges
    set least [tcl::mathfunc::min {*}$charges]
    set most [tcl::mathfunc::max {*}$charges]
    if {!($least < 0 && $most > 0)} {
        fail zero_skew "charge does not go from negative to positive over the skews ($least to $most)"
    }
    lassign [bend_fit offset::zero_skew $skews $charges] a b c
    return [expr {$a < 0 ? -$a / $b : -$a / $c}]
}

# The least-squares line with a bend at zero skew: charge = a + b max(skew, 0)
# + c min(skew, 0), b and c being the UP and DN currents. caller names the
# procedure in the error messages. Returns {a b c}.
proc offset::bend_fit {caller skews charges} {
    set short [namespace tail $caller]
    set skews [measure::numbers $short skews $skews]
    set charges [measure::numbers $short charges $charges]
    measure::same_length $short skews $skews charges $charges
    set above 0
    set below 0
    foreach skew $skews {
        if {$skew > 0} {incr above} elseif {$skew < 0} {incr below}
    }
    if {$above < 2 || $below < 2} {
        error "$caller: needs two skews or more on each side of zero, got $below below and $above above"
    }

    # normal equations
    foreach name {s11 s12 s13 s22 s33 r1 r2 r3} {set $name 0.0}
    foreach skew $skews charge $charges {
        set x2 [expr {max($skew, 0.0)}]
        set x3 [expr {min($skew, 0.0)}]
        set s11 [expr {$s11 + 1}]
        set s12 [expr {$s12 + $x2}]
        set s13 [expr {$s13 + $x3}]
        set s22 [expr {$s22 + $x2 * $x2}]
        set s33 [expr {$s33 + $x3 * $x3}]
        set r1 [expr {$r1 + $charge}]
        set r2 [expr {$r2 + $x2 * $charge}]
        set r3 [expr {$r3 + $x3 * $charge}]
    }
    # x2 * x3 is always zero, so the two slopes have no cross term
    set det [expr {$s11 * $s22 * $s33 - $s12 * $s12 * $s33 - $s13 * $s13 * $s22}]
    if {$det == 0} {
        error "$caller: the fit is singular"
    }
    set a [expr {($r1 * $s22 * $s33 - $s12 * $r2 * $s33 - $s13 * $s22 * $r3) / $det}]
    set b [expr {($s11 * $r2 * $s33 - $r1 * $s12 * $s33 - $s13 * $s13 * $r2 + $s13 * $s12 * $r3) / $det}]
    set c [expr {($s11 * $s22 * $r3 - $s12 * $s12 * $r3 - $r1 * $s13 * $s22 + $s12 * $s13 * $r2) / $det}]
    if {!($b > 0 && $c > 0)} {
        error "$caller: charge does not rise with the skew on both sides (slopes $c and $b A)"
    }
    return [list $a $b $c]
}

# WINDOW

# Edges of the lock window from the win flag of each compare. The flag must be
# set over one run of skews with clear compares on both sides, and each edge
# is taken halfway between the last clear and the first set skew.
proc offset::window {skews flags} {
    set skews [measure::numbers window skews $skews]
    measure::same_length window skews $skews flags $flags
    set pairs {}
    foreach skew $skews flag $flags {
        if {![string is boolean -strict $flag]} {
            fail window "flag at skew $skew is not a boolean: \"$flag\""
        }
        lappend pairs [list $skew [expr {$flag ? 1 : 0}]]
    }
    set pairs [lsort -real -index 0 $pairs]
    set changes {}
    set previous {}
    foreach pair $pairs {
        lassign $pair skew flag
        if {$previous ne {} && $flag != [lindex $previous 1]} {
            lappend changes [list [expr {([lindex $previous 0] + $skew) / 2.0}] $flag]
        }
        set previous $pair
    }
    if {[llength $changes] != 2 || [lindex $changes 0 1] != 1} {
        fail window "win is not set over exactly one run of skews inside the sweep"
    }
    return [list [lindex $changes 0 0] [lindex $changes 1 0]]
}

# Skew where a flag that is set at the low end of the sweep clears, halfway
# between the last set and the first clear compare. It must clear exactly once.
proc offset::clears_at {skews flags} {
    set skews [measure::numbers clears_at skews $skews]
    measure::same_length clears_at skews $skews flags $flags
    set pairs {}
    foreach skew $skews flag $flags {
        if {![string is boolean -strict $flag]} {
            fail clears_at "flag at skew $skew is not a boolean: \"$flag\""
        }
        lappend pairs [list $skew [expr {$flag ? 1 : 0}]]
    }
    set pairs [lsort -real -index 0 $pairs]
    set found {}
    set previous {}
    foreach pair $pairs {
        if {$previous ne {} && [lindex $pair 1] != [lindex $previous 1]} {
            if {[lindex $pair 1] == 1 || $found ne {}} {
                fail clears_at "the flag does not go from set to clear exactly once"
            }
            set found [expr {([lindex $previous 0] + [lindex $pair 0]) / 2.0}]
        }
        set previous $pair
    }
    if {$found eq {}} {
        fail clears_at "the flag never changes over the sweep"
    }
    return $found
}

# Half-width of the window: the nearer of its edges to zero skew.
proc offset::half_width {edges} {
    if {[catch {llength $edges} count] || $count != 2} {
        fail half_width "edges must be a {low high} pair: \"$edges\""
    }
    lassign [measure::numbers half_width edges $edges] low high
    if {!($low < 0 && $high > 0)} {
        fail half_width "the window $low to $high does not hold zero skew"
    }
    return [expr {min(-$low, $high)}]
}

# FIGURES

# The offset of largest size, with its sign.
proc offset::worst {offsets} {
    set offsets [measure::numbers worst offsets $offsets]
    measure::at_least worst offsets $offsets 1
    set result [lindex $offsets 0]
    foreach value $offsets {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# Largest shift from the untrimmed offset, against its sign, that any code
# reaches. An untrimmed offset of exactly zero counts as positive.
proc offset::reach {untrimmed trimmed} {
    set untrimmed [measure::to_double reach untrimmed $untrimmed]
    set trimmed [measure::numbers reach trimmed $trimmed]
    measure::at_least reach trimmed $trimmed 1
    set sign [expr {$untrimmed < 0 ? -1.0 : 1.0}]
    set best {}
    foreach value $trimmed {
        set shift [expr {-$sign * ($value - $untrimmed)}]
        if {$best eq {} || $shift > $best} {
            set best $shift
        }
    }
    return $best
}

proc offset::ratio {value worst} {
    variable floor
    set value [measure::to_double ratio value $value]
    set worst [measure::to_double ratio worst $worst]
    return [expr {$value / max(abs($worst), $floor)}]
}

# Figures from the offsets at each control voltage and the window edges.
# offsets: control voltage -> trim code -> offset (s); codes 16, 0 and 31.
proc offset::figures {offsets edges} {
    if {[catch {dict size $offsets} count] || $count == 0} {
        fail figures "offsets is not a dictionary of control voltages"
    }
    set untrimmed {}
    set reaches {}
    set steps {}
    dict for {level codes} $offsets {
        foreach code {16 0 31} {
            if {[catch {dict exists $codes $code} present] || !$present} {
                fail figures "no offset at code $code for vctrl $level"
            }
        }
        set middle [dict get $codes 16]
        set low [dict get $codes 0]
        set high [dict get $codes 31]
        lappend untrimmed $middle
        lappend reaches [reach $middle [list $low $high]]
        lappend steps [expr {abs($high - $low) / 31.0}]
    }
    set worst [worst $untrimmed]
    set width [half_width $edges]
    return [dict create \
        offset $worst \
        window $width \
        window_ratio [ratio $width $worst] \
        trim_ratio [ratio [tcl::mathfunc::min {*}$reaches] $worst] \
        trim_step [tcl::mathfunc::max {*}$steps]]
}
