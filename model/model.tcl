set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval model {
    variable root $::root
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable compares 10                ;# compares and reference cycles in the demo's figures
    variable steps {bias search align acquire trim frozen}   ;# in the order the logic takes them
}

proc model::fail {caller message} {
    return -code error -level 2 "model::$caller: $message"
}

# PARAMETERS

# A SPICE number with an optional scale suffix (1.2, 20u, 0.5p, 2meg).
proc model::number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        fail number "not a number: \"$text\""
    }
    set value [measure::to_double number mantissa $mantissa]
    set suffix [string tolower $suffix]
    if {$suffix eq {}} {
        return $value
    }
    if {![dict exists $suffixes $suffix]} {
        fail number "unknown suffix in \"$text\""
    }
    return [expr {$value * [dict get $suffixes $suffix]}]
}

# The .param lines of a SPICE file, name -> value text, later lines winning
# as in ngspice. Every word of a .param line must be name=value.
proc model::parameters {path} {
    if {![file isfile $path]} {
        fail parameters "no such file: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set result {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} continue
        set words [regexp -all -inline {\S+} $body]
        if {[llength $words] == 0} {
            fail parameters "$path line $number: .param with nothing after it"
        }
        foreach word $words {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
                fail parameters "$path line $number: \"$word\" is not name=value"
            }
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

proc model::parameter {parameters name} {
    if {![dict exists $parameters $name]} {
        fail parameter "no parameter $name"
    }
    return [number [dict get $parameters $name]]
}

# RING CURVE

# The model's frequency inside the window: the cubic through the four points
# of a band, evenly spread from phemul_vctrl_low to phemul_vctrl_high.
proc model::ring_frequency {parameters band vctrl} {
    if {$band ni {0 1 2 3 4 5 6 7}} {
        fail ring_frequency "band \"$band\" is not 0 to 7"
    }
    set low [parameter $parameters phemul_vctrl_low]
    set high [parameter $parameters phemul_vctrl_high]
    set vctrl [measure::to_double ring_frequency vctrl $vctrl]
    if {$vctrl < $low || $vctrl > $high} {
        fail ring_frequency "vctrl $vctrl lies outside the window $low to $high"
    }
    set points {}
    for {set k 0} {$k < 4} {incr k} {
        lappend points [expr {$low + $k * ($high - $low) / 3.0}] [parameter $parameters phemul_f${band}_$k]
    }
    set result 0.0
    foreach {node value} $points {
        set weight 1.0
        foreach {other unused} $points {
            if {$other != $node} {
                set weight [expr {$weight * ($vctrl - $other) / ($node - $other)}]
            }
        }
        set result [expr {$result + $weight * $value}]
    }
    return $result
}

# Relative error of each measured value against its expected one, and the
# one of largest magnitude with its sign.
proc model::worst_error {measured expected} {
    set measured [measure::numbers worst_error measured $measured]
    set expected [measure::numbers worst_error expected $expected]
    measure::same_length worst_error measured $measured expected $expected
    measure::at_least worst_error measured $measured 1
    set worst 0.0
    foreach value $measured reference $expected {
        if {$reference == 0} {
            fail worst_error "an expected value is zero"
        }
        set error [expr {$value / $reference - 1}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# DEMONSTRATION

# rd_data bits from rd_data7 to rd_data0 as voltages; CODES holds the trim in
# bits 7 to 3 and the band in bits 2 to 0.
proc model::codes {levels vdd} {
    set levels [measure::numbers codes levels $levels]
    if {[llength $levels] != 8} {
        fail codes "[llength $levels] rd_data levels, needs 8"
    }
    set value 0
    foreach level $levels {
        if {$level > 0.8 * $vdd} {
            set bit 1
        } elseif {$level < 0.2 * $vdd} {
            set bit 0
        } else {
            fail codes "rd_data level $level is neither low nor high"
        }
        set value [expr {2 * $value + $bit}]
    }
    return [dict create band [expr {$value & 7}] trim [expr {$value >> 3}]]
}

# The logic's state from its three levels, state2 first. The state nodes
# swing from 0 to 1 V whatever the supply.
proc model::state {levels} {
    set levels [measure::numbers state levels $levels]
    if {[llength $levels] != 3} {
        fail state "[llength $levels] state levels, needs 3"
    }
    set value 0
    foreach level $levels {
        if {$level > 0.8} {
            set bit 1
        } elseif {$level < 0.2} {
            set bit 0
        } else {
            fail state "state level $level is neither low nor high"
        }
        set value [expr {2 * $value + $bit}]
    }
    return $value
}

# Figures of the demonstration from the table of its last cycles: the output
# frequency over the last reference cycles before the end, the phase error at
# the mux output of the last compares (negative: ring fast) with their spread
# from least to greatest, and the mean of the same compares at the PFD pins.
proc model::demo_figures {table t_enable t_lock vdd tref} {
    variable compares
    foreach name {time ref fb mux gate clk_out} {
        set $name [measure::column $table $name]
    }
    set t_enable [measure::to_double demo_figures t_enable $t_enable]
    set t_lock [measure::to_double demo_figures t_lock $t_lock]
    if {$t_lock <= $t_enable} {
        fail demo_figures "lock at $t_lock comes before enable at $t_enable"
    }
    set half [expr {$vdd / 2.0}]
    set end [lindex $time end]

    set window [expr {$end - $compares * $tref}]
    set rises {}
    foreach rise [measure::crossings $time $clk_out $half rise] {
        if {$rise >= $window} {
            lappend rises $rise
        }
    }
    set frequency [measure::frequency $rises]

    set gate_rises [measure::crossings $time $gate $half rise]
    set ref_rises [measure::crossings $time $ref $half rise]
    set fb_rises [measure::crossings $time $fb $half rise]
    set errors [measure::injection_errors $gate_rises $ref_rises $fb_rises \
        [measure::crossings $time $mux $half rise]]
    set at_pfd [measure::compared_errors $gate_rises $ref_rises $fb_rises]
    if {[llength $errors] < $compares || [llength $at_pfd] < $compares} {
        fail demo_figures "[llength $errors] compares in the table, needs $compares"
    }
    set last [lrange $errors end-[expr {$compares - 1}] end]
    set last_at_pfd [lrange $at_pfd end-[expr {$compares - 1}] end]
    set worst 0.0
    foreach error $last {
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }

    set levels {}
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend levels [lindex [measure::column $table rd_data$bit] end]
    }
    return [dict merge [codes $levels $vdd] [dict create \
        lock_time_us [expr {($t_lock - $t_enable) * 1e6}] \
        frequency_mhz [expr {$frequency * 1e-6}] \
        phase_errors_ps [lmap error $last {expr {$error * 1e12}}] \
        phase_error_mean_ps [expr {[tcl::mathop::+ {*}$last] / $compares * 1e12}] \
        phase_error_spread_ps [expr {([tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last]) * 1e12}] \
        phase_error_worst_ps [expr {$worst * 1e12}] \
        pfd_error_mean_ps [expr {[tcl::mathop::+ {*}$last_at_pfd] / $compares * 1e12}]]]
}

# Every compare of a table as three lists: the reference rise, the error at
# the mux output and the error at the PFD pins. A gate window counts when it
# holds a ref rise, an fb rise and a later mux rise, as in the mux error.
proc model::demo_compares {table vdd} {
    foreach name {time ref fb mux gate} {
        set $name [measure::column $table $name]
    }
    set half [expr {[measure::to_double demo_compares vdd $vdd] / 2.0}]
    set gate_rises [measure::crossings $time $gate $half rise]
    set ref_rises [measure::crossings $time $ref $half rise]
    set fb_rises [measure::crossings $time $fb $half rise]
    set mux_rises [measure::crossings $time $mux $half rise]
    set errors [measure::injection_errors $gate_rises $ref_rises $fb_rises $mux_rises]

    set refs {}
    set at_pfd {}
    foreach window [measure::gate_windows $gate_rises $ref_rises $fb_rises] {
        lassign $window next_gate ref fb
        if {$ref ne {} && $fb ne {} && [measure::first_between $mux_rises $ref $next_gate] ne {}} {
            lappend refs $ref
            lappend at_pfd [expr {$fb - $ref}]
        }
    }
    if {[llength $refs] != [llength $errors]} {
        fail demo_compares "[llength $refs] compare windows against [llength $errors] errors"
    }
    return [dict create times $refs errors $errors pfd_errors $at_pfd]
}

# One row a reference cycle from the deck's samples: time, vctrl, state,
# band, trim, lock, and the errors of the compare whose reference rise lies
# within one reference period before the sample, nan where there is none.
# A compare after the last sample has no row.
proc model::demo_cycles {samples compares vdd tref} {
    set vdd [measure::to_double demo_cycles vdd $vdd]
    set tref [measure::to_double demo_cycles tref $tref]
    set names {time vctrl lock state2 state1 state0 rd_data7 rd_data6 rd_data5 rd_data4 rd_data3 rd_data2 rd_data1 rd_data0}
    foreach name $names {
        dict set columns $name [measure::numbers demo_cycles $name [measure::column $samples $name]]
        measure::same_length demo_cycles time [dict get $columns time] $name [dict get $columns $name]
    }
    measure::at_least demo_cycles "sample times" [dict get $columns time] 1
    measure::increasing demo_cycles "sample times" [dict get $columns time]

    foreach name {times errors pfd_errors} {
        if {[catch {dict get $compares $name} values]} {
            fail demo_cycles "the compares hold no $name"
        }
        set $name [measure::numbers demo_cycles "compare $name" $values]
    }
    measure::same_length demo_cycles "compare times" $times errors $errors
    measure::same_length demo_cycles "compare times" $times pfd_errors $pfd_errors
    measure::increasing demo_cycles "compare times" $times

    set rows {}
    set next 0
    set index 0
    foreach time [dict get $columns time] {
        set row [list $time [lindex [dict get $columns vctrl] $index]]
        lappend row [state [lmap name {state2 state1 state0} {lindex [dict get $columns $name] $index}]]
        set codes [codes [lmap bit {7 6 5 4 3 2 1 0} {lindex [dict get $columns rd_data$bit] $index}] $vdd]
        lappend row [dict get $codes band] [dict get $codes trim]
        lappend row [expr {[lindex [dict get $columns lock] $index] > $vdd / 2.0 ? 1 : 0}]

        while {$next < [llength $times] && [lindex $times $next] <= $time - $tref} {
            incr next
        }
        if {$next < [llength $times] && [lindex $times $next] <= $time} {
            lappend row [lindex $errors $next] [lindex $pfd_errors $next]
            incr next
            if {$next < [llength $times] && [lindex $times $next] <= $time} {
                fail demo_cycles "two compares in the cycle before the sample at $time"
            }
        } else {
            lappend row nan nan
        }
        lappend rows $row
        incr index
    }
    return $rows
}

# The demonstration's log: the moments that the deck prints. Lock is the
# lock pin's rise, measured after the run, and each step is printed as the
# logic's state enters it. Lock must be asserted and the trim frozen.
proc model::demo_times {text} {
    variable steps
    if {![regexp -line {^\s*t_lock\s*=\s*([-+0-9.eE]+)\s*$} $text -> t_lock]} {
        fail demo_times "lock was not asserted within the run"
    }
    set result [dict create t_lock [measure::to_double demo_times t_lock $t_lock]]
    foreach name [list enable end {*}$steps] {
        if {![regexp -line "^\\s*t_$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
            if {$name eq "frozen"} {
                fail demo_times "the trim did not freeze within the run"
            }
            fail demo_times "no t_$name in the log"
        }
        dict set result t_$name [measure::to_double demo_times t_$name $value]
    }

    set previous enable
    foreach name [concat $steps end] {
        set earlier [dict get $result t_$previous]
        set later [dict get $result t_$name]
        if {!($later > $earlier) && !($name eq "end" && $later == $earlier)} {
            fail demo_times "t_$name ($later) does not come after t_$previous ($earlier)"
        }
        set previous $name
    }
    if {!([dict get $result t_lock] > [dict get $result t_acquire])} {
        fail demo_times "lock at [dict get $result t_lock] comes before acquire at [dict get $result t_acquire]"
    }
    return $result
}

# CPU TIME

# The output of the shell's times after a run: its own user and system time,
# then those of its children. Returns the children's sum in seconds.
proc model::cpu_seconds {text} {
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    if {[llength $lines] != 2} {
        fail cpu_seconds "expected two lines of times, got \"$text\""
    }
    set total 0.0
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $fields] != 2} {
        fail cpu_seconds "expected user and system time, got \"[lindex $lines 1]\""
    }
    foreach field $fields {
        if {![regexp {^([0-9]+)m([0-9]+(?:\.[0-9]+)?)s$} $field -> minutes seconds]} {
            fail cpu_seconds "not a time: \"$field\""
        }
        set total [expr {$total + 60 * [scan $minutes %d] + [scan $seconds %g]}]
    }
    return $total
}
