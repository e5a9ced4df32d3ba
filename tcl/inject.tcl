source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval inject {}

# CHECKS

proc inject::fail {caller message} {
    return -code error -level 2 "inject::$caller: $message"
}

# The edge lists are checked by measure::edges, with the message renamed to the caller.
proc inject::edges {caller what values count} {
    if {[catch {measure::edges $caller $what $values $count} result]} {
        return -code error -level 2 [regsub {^measure::} $result inject::]
    }
    return $result
}

proc inject::last_before {times limit} {
    set found {}
    foreach time $times {
        if {$time >= $limit} break
        set found $time
    }
    return $found
}

proc inject::count_between {times low high} {
    set count 0
    foreach time $times {
        if {$time > $low && $time <= $high} {
            incr count
        }
    }
    return $count
}

# SELECTED EDGE

# The selected fb edge is the first fb rise after the fb fall that precedes the
# sel rise. It stays the same edge when sel opens too late, so a late sel shows
# as a negative margin and never as the next edge.
proc inject::selected_edge {caller fb_rises fb_falls sel_rise} {
    set fall [last_before $fb_falls $sel_rise]
    if {$fall eq {}} {
        fail $caller "no fb fall before the sel rise at $sel_rise"
    }
    set edge [measure::first_between $fb_rises $fall {}]
    if {$edge eq {}} {
        fail $caller "no fb rise after the fb fall at $fall"
    }
    return $edge
}

# WINDOW MARGINS

# One window per sel rise. The reference edge of a window is the last ref rise
# before sel falls, and the injected edge returns as the first fb fall after the
# selected edge. Margins are in seconds, positive when met.
proc inject::window_margins {sel_rises sel_falls selb_rises selb_falls ref_rises fb_rises fb_falls} {
    set sel_rises [edges window_margins sel_rises $sel_rises 1]
    set sel_falls [edges window_margins sel_falls $sel_falls 1]
    set selb_rises [edges window_margins selb_rises $selb_rises 1]
    set selb_falls [edges window_margins selb_falls $selb_falls 1]
    set ref_rises [edges window_margins ref_rises $ref_rises 1]
    set fb_rises [edges window_margins fb_rises $fb_rises 1]
    set fb_falls [edges window_margins fb_falls $fb_falls 1]

    set windows {}
    foreach sel_rise $sel_rises {
        set sel_fall [measure::first_between $sel_falls $sel_rise {}]
        if {$sel_fall eq {}} {
            fail window_margins "no sel fall after the sel rise at $sel_rise"
        }
        set ref [last_before $ref_rises $sel_fall]
        if {$ref eq {}} {
            fail window_margins "no ref rise before the sel fall at $sel_fall"
        }
        set edge [selected_edge window_margins $fb_rises $fb_falls $sel_rise]
        set returned [measure::first_between $fb_falls $edge {}]
        if {$returned eq {}} {
            fail window_margins "no fb fall after the selected edge at $edge"
        }
        set selb_fall [last_before $selb_falls $sel_fall]
        if {$selb_fall eq {}} {
            fail window_margins "no selb fall before the sel fall at $sel_fall"
        }
        set selb_rise [measure::first_between $selb_rises $selb_fall {}]
        if {$selb_rise eq {}} {
            fail window_margins "no selb rise after the selb fall at $selb_fall"
        }
        lappend windows [dict create \
            ref_after_sel [expr {$ref - $sel_rise}] \
            fb_after_selb [expr {$edge - $selb_fall}] \
            make_before_break [expr {$sel_fall - $selb_rise}] \
            sel_after_fb [expr {$sel_fall - $edge}] \
            fb_fall_after_sel [expr {$returned - $sel_fall}]]
    }
    return $windows
}

# Least of every margin of every window.
proc inject::least_margin {windows} {
    if {[catch {llength $windows} count] || $count == 0} {
        fail least_margin "no windows given"
    }
    set least {}
    foreach window $windows {
        if {[catch {dict values $window} values] || [llength $values] != 5} {
            fail least_margin "a window is not a dictionary of five margins: \"$window\""
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                fail least_margin "margin is not a number: \"$value\""
            }
            if {$least eq {} || $value < $least} {
                set least $value
            }
        }
    }
    return $least
}

# PERIOD AFTER AN INJECTION

# The injected cycle runs from the first mux rise after a ref rise to the next
# mux rise. Free cycles are those that neither hold a ref rise nor start or end
# an injected cycle. The result is the largest deviation from their mean.
proc inject::period_error {mux_rises ref_rises} {
    set mux_rises [edges period_error mux_rises $mux_rises 3]
    set ref_rises [edges period_error ref_rises $ref_rises 1]

    set injected {}
    foreach ref $ref_rises {
        set start [measure::first_between $mux_rises $ref {}]
        if {$start eq {}} continue
        set end [measure::first_between $mux_rises $start {}]
        if {$end eq {}} continue
        lappend injected [list $start $end]
    }
    if {[llength $injected] == 0} {
        fail period_error "no injected cycle lies within the data"
    }
    set marked {}
    foreach pair $injected {
        foreach time $pair {
            dict set marked $time 1
        }
    }

    set total 0.0
    set count 0
    foreach earlier [lrange $mux_rises 0 end-1] later [lrange $mux_rises 1 end] {
        if {[dict exists $marked $earlier] || [dict exists $marked $later]} continue
        if {[count_between $ref_rises $earlier $later] > 0} continue
        set total [expr {$total + $later - $earlier}]
        incr count
    }
    if {$count == 0} {
        fail period_error "no free cycle between the injections"
    }
    set free [expr {$total / $count}]

    set worst 0.0
    foreach pair $injected {
        lassign $pair start end
        set error [expr {abs($end - $start - $free)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# ALIGNED START

# Time by which the first selected fb edge after start precedes its reference
# edge, negative when the reference came first.
proc inject::align_lead {start sel_rises sel_falls ref_rises fb_rises fb_falls} {
    if {![string is double -strict $start]} {
        fail align_lead "start is not a number: \"$start\""
    }
    set sel_rises [edges align_lead sel_rises $sel_rises 1]
    set sel_falls [edges align_lead sel_falls $sel_falls 1]
    set ref_rises [edges align_lead ref_rises $ref_rises 1]
    set fb_rises [edges align_lead fb_rises $fb_rises 1]
    set fb_falls [edges align_lead fb_falls $fb_falls 1]

    set sel_rise [measure::first_between $sel_rises $start {}]
    if {$sel_rise eq {}} {
        fail align_lead "no sel rise after start at $start"
    }
    set sel_fall [measure::first_between $sel_falls $sel_rise {}]
    if {$sel_fall eq {}} {
        fail align_lead "no sel fall after the sel rise at $sel_rise"
    }
    set ref [last_before $ref_rises $sel_fall]
    if {$ref eq {}} {
        fail align_lead "no ref rise before the sel fall at $sel_fall"
    }
    set edge [selected_edge align_lead $fb_rises $fb_falls $sel_rise]
    return [expr {$ref - $edge}]
}

# Number of fb rises from each selected edge to the next, one per pair of windows.
proc inject::selected_spacing {sel_rises fb_rises fb_falls} {
    set sel_rises [edges selected_spacing sel_rises $sel_rises 2]
    set fb_rises [edges selected_spacing fb_rises $fb_rises 1]
    set fb_falls [edges selected_spacing fb_falls $fb_falls 1]

    set selected {}
    foreach sel_rise $sel_rises {
        lappend selected [selected_edge selected_spacing $fb_rises $fb_falls $sel_rise]
    }
    set spacing {}
    foreach earlier [lrange $selected 0 end-1] later [lrange $selected 1 end] {
        lappend spacing [count_between $fb_rises $earlier $later]
    }
    return $spacing
}

# COUNTER CYCLES

# With sel and gate driven from a ring that is not closed, every sel window
# must hold exactly one fb rise, the selected one, and tc must rise in the fb
# cycle that ends with this edge. gate opens in the half cycle before the
# selected edge and closes within the cycle it starts. Returns 1 when every
# window and every tc rise between first and last agree.
proc inject::select_cycles {fb_rises fb_falls tc_rises sel_rises sel_falls gate_rises gate_falls} {
    set fb_rises [edges select_cycles fb_rises $fb_rises 2]
    set fb_falls [edges select_cycles fb_falls $fb_falls 1]
    set tc_rises [edges select_cycles tc_rises $tc_rises 1]
    set sel_rises [edges select_cycles sel_rises $sel_rises 1]
    set sel_falls [edges select_cycles sel_falls $sel_falls 1]
    set gate_rises [edges select_cycles gate_rises $gate_rises 1]
    set gate_falls [edges select_cycles gate_falls $gate_falls 1]

    if {[llength $gate_rises] != [llength $sel_rises]} {
        return 0
    }
    foreach sel_rise $sel_rises gate_rise $gate_rises {
        set edge [selected_edge select_cycles $fb_rises $fb_falls $sel_rise]
        set next [measure::first_between $fb_rises $edge {}]
        set fall [last_before $fb_falls $sel_rise]
        if {$next eq {}} {
            fail select_cycles "no fb rise after the selected edge at $edge"
        }
        set sel_fall [measure::first_between $sel_falls $sel_rise {}]
        set gate_fall [measure::first_between $gate_falls $gate_rise {}]
        if {$sel_fall eq {} || $gate_fall eq {}} {
            return 0
        }
        if {!($sel_rise < $edge && $sel_fall > $edge && $sel_fall < $next)} {
            return 0
        }
        if {!($gate_rise > $fall && $gate_rise < $edge && $gate_fall > $edge && $gate_fall < $next)} {
            return 0
        }
        set previous [last_before $fb_rises $edge]
        if {$previous eq {}} {
            fail select_cycles "no fb rise before the selected edge at $edge"
        }
        if {[count_between $tc_rises $previous $edge] != 1} {
            return 0
        }
    }

    set first [last_before $fb_rises [selected_edge select_cycles $fb_rises $fb_falls [lindex $sel_rises 0]]]
    set last [selected_edge select_cycles $fb_rises $fb_falls [lindex $sel_rises end]]
    if {[count_between $tc_rises $first $last] != [llength $sel_rises]} {
        return 0
    }
    return 1
}
