namespace eval measure {
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable suspect {(?:^|\s)[-+]?0[0-9]|[^-+0-9.eE \t\r\n]}
}

# CHECKS

proc measure::fail {caller message} {
    return -code error -level 2 "measure::$caller: $message"
}

# Only plain decimal numbers are accepted, because Tcl reads 010 as octal and
# 0x10 as hex, and a nan or inf must never pass as a value.
proc measure::to_double {caller what text} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        fail $caller "$what is not a number: \"$text\""
    }
    set value [scan $text %g]
    if {$value == Inf || $value == -Inf} {
        fail $caller "$what is out of range: \"$text\""
    }
    return $value
}

proc measure::finite {values} {
    if {[llength $values] == 0} {
        return 1
    }
    return [expr {max(abs([tcl::mathfunc::max {*}$values]), abs([tcl::mathfunc::min {*}$values])) < Inf}]
}

# Text free of suspect characters is converted on a fast path, because tables
# run to 10^6 values. Anything else goes through to_double.
proc measure::numbers {caller what values} {
    variable suspect
    if {[catch {llength $values}]} {
        fail $caller "$what is not a list"
    }
    if {![regexp $suspect $values]} {
        set result {}
        foreach text $values {
            if {![string is double -strict $text]} break
            lappend result [expr {double($text)}]
        }
        if {[llength $result] == [llength $values] && [finite $result]} {
            return $result
        }
    }
    set result {}
    set index 0
    foreach text $values {
        lappend result [to_double $caller "$what element $index" $text]
        incr index
    }
    return $result
}

proc measure::at_least {caller what values count} {
    if {[llength $values] < $count} {
        fail $caller "$what has [llength $values] values, needs at least $count"
    }
}

proc measure::same_length {caller what_a values_a what_b values_b} {
    if {[llength $values_a] != [llength $values_b]} {
        fail $caller "$what_a has [llength $values_a] values but $what_b has [llength $values_b]"
    }
}

proc measure::increasing {caller what values} {
    set previous {}
    set index 0
    foreach value $values {
        if {$previous ne {} && $value <= $previous} {
            fail $caller "$what is not strictly increasing at element $index ($previous then $value)"
        }
        set previous $value
        incr index
    }
}

proc measure::edges {caller what values count} {
    set values [numbers $caller $what $values]
    at_least $caller $what $values $count
    increasing $caller $what $values
    return $values
}

# TABLES

proc measure::read_table {path} {
    variable number_pattern
    variable suspect
    if {![file isfile $path]} {
        fail read_table "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        fail read_table "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel

    # header line
    set names {}
    set line_number 0
    set lines [split $text \n]
    foreach line $lines {
        incr line_number
        set names [regexp -all -inline {\S+} $line]
        if {[llength $names] > 0} break
    }
    if {[llength $names] == 0} {
        fail read_table "$path is empty"
    }
    foreach name $names {
        if {[regexp $number_pattern $name]} {
            fail read_table "$path has no header of vector names (write it with wr_vecnames set)"
        }
    }
    if {[llength $names] < 2} {
        fail read_table "$path names one column only"
    }
    set seen {}
    foreach name $names {
        if {[dict exists $seen $name]} {
            fail read_table "$path names column $name twice (write it with wr_singlescale set)"
        }
        dict set seen $name 1
    }

    # data rows
    set width [llength $names]
    set lines [lrange $lines $line_number end]
    set clean [expr {![regexp $suspect [join $lines \n]]}]
    set rows 0
    foreach line $lines {
        incr line_number
        if {$clean} {
            set fields $line
        } else {
            set fields [regexp -all -inline {\S+} $line]
        }
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $width} {
            fail read_table "$path line $line_number has [llength $fields] fields, header has $width"
        }
        set index 0
        foreach field $fields {
            if {$clean && [string is double -strict $field]} {
                lappend columns($index) [expr {double($field)}]
            } else {
                lappend columns($index) [to_double read_table "$path line $line_number field [expr {$index + 1}]" $field]
            }
            incr index
        }
        incr rows
    }
    if {$rows == 0} {
        fail read_table "$path has a header but no rows"
    }

    set table {}
    set index 0
    foreach name $names {
        if {![finite $columns($index)]} {
            fail read_table "$path column $name holds a value out of range"
        }
        dict set table $name $columns($index)
        incr index
    }
    return $table
}

proc measure::column {table name} {
    if {[catch {dict size $table}]} {
        fail column "table is not a dictionary"
    }
    if {![dict exists $table $name]} {
        fail column "no column $name (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

# EDGES

# A sample equal to the level counts as high, so rises and falls always
# alternate. A signal that never crosses gives an empty list.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        fail crossings "unknown edge \"$edge\" (rise or fall)"
    }
    set level [to_double crossings level $level]
    set times [numbers crossings times $times]
    set values [numbers crossings values $values]
    same_length crossings times $times values $values
    at_least crossings times $times 2

    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    set index 1
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $previous_time} {
            fail crossings "times are not sorted at element $index ($previous_time then $time)"
        }
        if {$edge eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value >= $level && $value < $level}]
        }
        if {$crossed} {
            lappend result [expr {$previous_time + ($level - $previous_value)
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
        incr index
    }
    return $result
}

proc measure::periods {rises} {
    set rises [edges periods rises $rises 2]
    set result {}
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

proc measure::frequency {rises} {
    set rises [edges frequency rises $rises 2]
    return [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}

proc measure::period_spread {rises} {
    set rises [edges period_spread rises $rises 3]
    set lengths [lsort -real [periods $rises]]
    return [expr {[lindex $lengths end] - [lindex $lengths 0]}]
}

# RANGES

proc measure::band_overlap {ranges} {
    if {[catch {llength $ranges} count]} {
        fail band_overlap "ranges is not a list"
    }
    if {$count < 2} {
        fail band_overlap "$count band(s) given, needs at least 2"
    }
    set bounds {}
    set code 0
    foreach range $ranges {
        if {[catch {llength $range} size] || $size != 2} {
            fail band_overlap "band $code is not a {lo hi} pair: \"$range\""
        }
        lassign [numbers band_overlap "band $code" $range] low high
        if {$low <= 0} {
            fail band_overlap "band $code has lo $low, must be above 0"
        }
        if {$low >= $high} {
            fail band_overlap "band $code has lo $low not below hi $high"
        }
        lappend bounds [list $low $high]
        incr code
    }

    set least {}
    foreach this [lrange $bounds 0 end-1] next [lrange $bounds 1 end] {
        lassign $this low high
        lassign $next next_low next_high
        set bottom [expr {max($low, $next_low)}]
        set overlap [expr {(min($high, $next_high) - $bottom) / $bottom * 100.0}]
        if {$least eq {} || $overlap < $least} {
            set least $overlap
        }
    }
    return $least
}

# CLOCK SHAPE

# Falls before the first rise and after the last rise are ignored. The result
# is the mean of the duties of the whole periods.
proc measure::duty {rises falls} {
    set rises [edges duty rises $rises 2]
    set falls [edges duty falls $falls 1]

    # interleaving
    set merged {}
    foreach time $rises { lappend merged [list $time rise] }
    foreach time $falls { lappend merged [list $time fall] }
    set merged [lsort -real -index 0 $merged]
    set previous {}
    foreach item $merged {
        lassign $item time kind
        if {$previous ne {}} {
            lassign $previous previous_time previous_kind
            if {$kind eq $previous_kind || $time == $previous_time} {
                fail duty "edges do not interleave at $previous_time ($previous_kind) and $time ($kind)"
            }
        }
        set previous $item
    }

    # whole periods
    set total 0.0
    set count 0
    set fall_index 0
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        while {[lindex $falls $fall_index] < $start} {
            incr fall_index
        }
        set fall [lindex $falls $fall_index]
        set total [expr {$total + ($fall - $start) / ($end - $start)}]
        incr count
    }
    return [expr {100.0 * $total / $count}]
}

# LOOP

proc measure::first_between {values low high} {
    set index [expr {[lsearch -sorted -real -bisect $values $low] + 1}]
    set value [lindex $values $index]
    if {$value eq {} || ($high ne {} && $value >= $high)} {
        return {}
    }
    return $value
}

# A gate window runs from its rise to the next gate rise; the last one has no
# end. One entry a window: the next gate rise, and the first ref and fb rises
# in the window, each empty where there is none.
proc measure::gate_windows {gate_rises ref_rises fb_rises} {
    set result {}
    set index 0
    foreach gate $gate_rises {
        incr index
        set next_gate [lindex $gate_rises $index]
        lappend result [list $next_gate [first_between $ref_rises $gate $next_gate] \
            [first_between $fb_rises $gate $next_gate]]
    }
    return $result
}

# The error of each gate window that holds both a ref and an fb rise, so the
# last window counts only when both edges are in the data.
proc measure::compared_errors {gate_rises ref_rises fb_rises} {
    set gate_rises [edges compared_errors gate_rises $gate_rises 1]
    set ref_rises [edges compared_errors ref_rises $ref_rises 1]
    set fb_rises [edges compared_errors fb_rises $fb_rises 1]

    set result {}
    foreach window [gate_windows $gate_rises $ref_rises $fb_rises] {
        lassign $window next_gate ref fb
        if {$ref ne {} && $fb ne {}} {
            lappend result [expr {$fb - $ref}]
        }
    }
    if {[llength $result] == 0} {
        fail compared_errors "no gate window holds both a ref rise and an fb rise"
    }
    return $result
}

# The phase error of an injected cycle, taken where it acts: at the mux
# output. The ring's own edge would have reached the mux output one fb path
# delay after its fb rise, and that delay is the median over the free cycles
# (fb rises that are not compared). The injected edge is the first mux rise
# after the reference rise. Negative: the ring's edge came first (ring fast).
proc measure::injection_errors {gate_rises ref_rises fb_rises mux_rises} {
    set gate_rises [edges injection_errors gate_rises $gate_rises 1]
    set ref_rises [edges injection_errors ref_rises $ref_rises 1]
    set fb_rises [edges injection_errors fb_rises $fb_rises 2]
    set mux_rises [edges injection_errors mux_rises $mux_rises 2]

    set compared {}
    set windows {}
    foreach window [gate_windows $gate_rises $ref_rises $fb_rises] {
        lassign $window next_gate ref fb
        if {$ref ne {} && $fb ne {}} {
            set mux [first_between $mux_rises $ref $next_gate]
            if {$mux ne {}} {
                lappend windows [list $fb $mux]
            }
        }
        if {$fb ne {}} {
            lappend compared $fb
        }
    }
    if {[llength $windows] == 0} {
        fail injection_errors "no gate window holds a ref rise, an fb rise and a later mux rise"
    }

    # fb path delay from the free cycles
    set delays {}
    set index 0
    foreach fb $fb_rises {
        incr index
        if {$fb in $compared} continue
        set mux [first_between $mux_rises $fb [lindex $fb_rises $index]]
        if {$mux ne {}} {
            lappend delays [expr {$mux - $fb}]
        }
    }
    if {[llength $delays] == 0} {
        fail injection_errors "no free cycle gives the fb path delay"
    }
    set delays [lsort -real $delays]
    set middle [expr {[llength $delays] / 2}]
    if {[llength $delays] % 2} {
        set delay [lindex $delays $middle]
    } else {
        set delay [expr {([lindex $delays $middle-1] + [lindex $delays $middle]) / 2.0}]
    }

    set result {}
    foreach window $windows {
        lassign $window fb mux
        lappend result [expr {$fb + $delay - $mux}]
    }
    return $result
}

# Trapezoidal mean of values over [start, stop], with the values at both ends
# interpolated.
proc measure::mean_between {times values start stop} {
    set times [numbers mean_between times $times]
    set values [numbers mean_between values $values]
    same_length mean_between times $times values $values
    at_least mean_between times $times 2
    set start [to_double mean_between start $start]
    set stop [to_double mean_between stop $stop]
    if {!($stop > $start)} {
        fail mean_between "empty interval from $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        fail mean_between "interval from $start to $stop lies outside the data"
    }
    set area 0.0
    set last_time {}
    set last_value {}
    foreach time $times value $values {
        if {$last_time ne {} && $time < $last_time} {
            fail mean_between "times go backwards at $time"
        }
        if {$last_time ne {} && $time > $start && $last_time < $stop && $time > $last_time} {
            set left [expr {max($last_time, $start)}]
            set right [expr {min($time, $stop)}]
            set slope [expr {($value - $last_value) / ($time - $last_time)}]
            set value_left [expr {$last_value + $slope * ($left - $last_time)}]
            set value_right [expr {$last_value + $slope * ($right - $last_time)}]
            set area [expr {$area + 0.5 * ($value_left + $value_right) * ($right - $left)}]
        }
        set last_time $time
        set last_value $value
    }
    return [expr {$area / ($stop - $start)}]
}

# SWEEPS

# A run of samples exactly at zero between the two signs gives the middle of
# the run.
proc measure::zero_crossing {xs ys} {
    set xs [numbers zero_crossing xs $xs]
    set ys [numbers zero_crossing ys $ys]
    same_length zero_crossing xs $xs ys $ys
    at_least zero_crossing xs $xs 2
    if {[lindex $xs 1] < [lindex $xs 0]} {
        increasing zero_crossing "xs (reversed)" [lreverse $xs]
    } else {
        increasing zero_crossing xs $xs
    }

    set found {}
    set last_x {}
    set last_y {}
    set zero_first {}
    set zero_last {}
    foreach x $xs y $ys {
        if {$y == 0} {
            if {$zero_first eq {}} {
                set zero_first $x
            }
            set zero_last $x
            continue
        }
        if {$last_y ne {} && ($y > 0) != ($last_y > 0)} {
            if {$found ne {}} {
                fail zero_crossing "y changes sign more than once (near $found and $x)"
            }
            if {$zero_first ne {}} {
                set found [expr {($zero_first + $zero_last) / 2.0}]
            } else {
                set found [expr {$last_x - $last_y * ($x - $last_x) / ($y - $last_y)}]
            }
        }
        set last_x $x
        set last_y $y
        set zero_first {}
        set zero_last {}
    }
    if {$found eq {}} {
        fail zero_crossing "y never changes sign"
    }
    return $found
}

proc measure::fmax {freqs passes} {
    set freqs [numbers fmax freqs $freqs]
    same_length fmax freqs $freqs passes $passes
    at_least fmax freqs $freqs 1

    set points {}
    set index 0
    foreach freq $freqs pass $passes {
        if {![string is boolean -strict $pass]} {
            fail fmax "passes element $index is not a boolean: \"$pass\""
        }
        lappend points [list $freq [expr {$pass ? 1 : 0}]]
        incr index
    }
    set points [lsort -real -index 0 $points]
    set previous {}
    foreach point $points {
        if {[lindex $point 0] == $previous} {
            fail fmax "frequency $previous is swept twice"
        }
        set previous [lindex $point 0]
    }

    set best {}
    foreach point $points {
        lassign $point freq pass
        if {!$pass} break
        set best $freq
    }
    if {$best eq {}} {
        fail fmax "the lowest swept frequency [lindex $points 0 0] failed"
    }
    return $best
}

# COUNTER

# Each interval runs from just after one tc rise up to and including the next,
# so a clock rise that coincides with a tc rise belongs to the interval it ends.
proc measure::divides_by {clock_rises tc_rises n} {
    if {![regexp {^[1-9][0-9]*$} $n]} {
        fail divides_by "n must be a positive integer, got \"$n\""
    }
    set clock_rises [edges divides_by clock_rises $clock_rises 1]
    set tc_rises [edges divides_by tc_rises $tc_rises 3]

    set clock_index 0
    set clock_count [llength $clock_rises]
    while {$clock_index < $clock_count && [lindex $clock_rises $clock_index] <= [lindex $tc_rises 0]} {
        incr clock_index
    }
    foreach end [lrange $tc_rises 1 end] {
        set held 0
        while {$clock_index < $clock_count && [lindex $clock_rises $clock_index] <= $end} {
            incr held
            incr clock_index
        }
        if {$held != $n} {
            return 0
        }
    }
    return 1
}
