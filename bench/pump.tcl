set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loopgain.tcl]

namespace eval pump_bench {
    variable root $::root
    variable levels {0.6 0.9 1.2}       ;# vctrl, the window's ends and middle
    variable centre 16
    variable wait 3e-9                  ;# the align wait at ss is 2.8 ns
    variable reset 0.4e-9               ;# both outputs high at the end of a compare
    variable edge 50e-12
    variable disable_at 1e-9            ;# the pump runs before, so every level node starts where the loop leaves it
    variable enable_at 23e-9
    variable stop 45e-9
    variable least_on_charge 20e-15     ;# an enabled pulse of the wait gives about 60 fC
    # name, window, pulse start and the output held through the wait
    variable cases {
        off_dn {2e-9 12e-9}  4e-9 dn
        off_up {12e-9 22e-9} 14e-9 up
        on_dn  {25e-9 35e-9} 27e-9 dn
        on_up  {35e-9 45e-9} 37e-9 up
    }
}

# Largest |UP / DN - 1| in percent at the centre code, over pump entries
# {volts up downs} with downs indexed by code.
proc pump_bench::balance_pct {entries centre} {
    if {[llength $entries] == 0} {
        error "balance_pct: no pump entries"
    }
    set worst 0.0
    foreach entry $entries {
        if {[llength $entry] != 3} {
            error "balance_pct: entry \"$entry\" is not {volts up downs}"
        }
        lassign $entry volts up downs
        set up [measure::to_double balance_pct up $up]
        set down [measure::to_double balance_pct "DN at code $centre" [lindex $downs $centre]]
        if {!($up > 0) || !($down > 0)} {
            error "balance_pct: UP $up and DN $down at $volts V must both be positive"
        }
        set worst [expr {max($worst, 100.0 * abs($up / $down - 1.0))}]
    }
    return $worst
}

# CHARGE WITH THE PUMP OFF

# Charge in coulombs from a current sampled at increasing times, by the
# trapezoid rule between start and stop, which must lie inside the samples.
proc pump_bench::window_charge {times currents start stop} {
    set times [measure::numbers window_charge times $times]
    set currents [measure::numbers window_charge currents $currents]
    measure::same_length window_charge times $times currents $currents
    measure::at_least window_charge times $times 2
    measure::increasing window_charge times $times
    set start [measure::to_double window_charge start $start]
    set stop [measure::to_double window_charge stop $stop]
    if {!($stop > $start)} {
        error "window_charge: window $start to $stop is empty"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "window_charge: window $start to $stop is outside the samples [lindex $times 0] to [lindex $times end]"
    }
    set charge 0.0
    set previous_time {}
    foreach time $times current $currents {
        if {$previous_time ne {}} {
            set low [expr {max($previous_time, $start)}]
            set high [expr {min($time, $stop)}]
            if {$high > $low} {
                set slope [expr {($current - $previous_current) / ($time - $previous_time)}]
                set at_low [expr {$previous_current + $slope * ($low - $previous_time)}]
                set at_high [expr {$previous_current + $slope * ($high - $previous_time)}]
                set charge [expr {$charge + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            }
        }
        set previous_time $time
        set previous_current $current
    }
    return $charge
}

# Largest magnitude of the charges, each {name charge}.
proc pump_bench::worst_charge {charges} {
    if {[llength $charges] == 0} {
        error "worst_charge: no charges"
    }
    set worst 0.0
    foreach entry $charges {
        if {[llength $entry] != 2} {
            error "worst_charge: entry \"$entry\" is not {name charge}"
        }
        set charge [measure::to_double worst_charge [lindex $entry 0] [lindex $entry 1]]
        set worst [expr {max($worst, abs($charge))}]
    }
    return $worst
}

# The enabled pulses prove that the drive reaches the pump: DN must take
# charge out of vctrl and UP put it in, each at least least_on_charge.
proc pump_bench::check_drive {on_dn on_up least} {
    set on_dn [measure::to_double check_drive "DN charge" $on_dn]
    set on_up [measure::to_double check_drive "UP charge" $on_up]
    if {!($on_dn <= -$least) || !($on_up >= $least)} {
        error [format "check_drive: enabled pulses gave %.3g C for DN and %.3g C for UP, so the drive does not reach the pump" \
            $on_dn $on_up]
    }
}

# Sources of up, upb, dn and dnb for the cases and of en, low from
# disable_at to enable_at. Each source carries the inverse of its net.
proc pump_bench::off_sources {vdd} {
    variable cases
    variable wait
    variable reset
    variable edge
    variable disable_at
    variable enable_at
    set high {up {} dn {}}
    foreach {name window begin held} $cases {
        set other [expr {$held eq "up" ? "dn" : "up"}]
        set end [expr {$begin + $wait}]
        dict lappend high $held [list $begin $end]
        dict lappend high $other [list [expr {$end - $reset}] $end]
    }
    set lines {}
    foreach net {up dn} {
        set pulses [lsort -real -index 0 [dict get $high $net]]
        set net_points [list 0 0]
        foreach pulse $pulses {
            lassign $pulse begin end
            lappend net_points $begin 0 [expr {$begin + $edge}] 1 $end 1 [expr {$end + $edge}] 0
        }
        # the true net's source is its complement and the other way round
        set true_points {}
        set complement_points {}
        foreach {time level} $net_points {
            lappend true_points [format %.4g $time] [expr {$level ? 0 : $vdd}]
            lappend complement_points [format %.4g $time] [expr {$level ? $vdd : 0}]
        }
        lappend lines "v_$net ${net}_src 0 pwl([join $true_points { }])" \
            "v_${net}b ${net}b_src 0 pwl([join $complement_points { }])"
    }
    set en_points [lmap time [list $disable_at [expr {$disable_at + $edge}] $enable_at [expr {$enable_at + $edge}]] {format %.4g $time}]
    lappend lines "v_en en_src 0 pwl(0 0 [lindex $en_points 0] 0 [lindex $en_points 1] $vdd [lindex $en_points 2] $vdd [lindex $en_points 3] 0)"
    return $lines
}

# One transient a held level, each writing off_K.txt with i(vhold).
proc pump_bench::off_deck {path volts vdd} {
    variable root
    variable stop
    set text [spice::read_file [file join $root bench pump.spice]]
    set body [string range $text 0 [expr {[string last .end $text] - 1}]]
    set lines [list [string trimright $body] {*}[off_sources $vdd] \
        ".include \"[loopgain_bench::setting HEADER]\"" ".include \"[loopgain_bench::setting NETLIST]\"" \
        .control "set wr_singlescale" "set wr_vecnames"]
    set index 0
    foreach level $volts {
        lappend lines "alter vhold dc=$level" [format "tran 2p %.4g 0 5p" $stop] \
            "wrdata off_$index.txt i(vhold)" "destroy all"
        incr index
    }
    lappend lines .endc .end
    spice::write_file $path [join $lines \n]\n
    return $path
}

# Charge of each case from one held level's table, in coulombs.
proc pump_bench::case_charges {table} {
    variable cases
    set times [measure::column $table time]
    set currents [measure::column $table i(vhold)]
    set result {}
    foreach {name window begin held} $cases {
        lassign $window start stop
        dict set result $name [window_charge $times $currents $start $stop]
    }
    return $result
}

proc pump_bench::main {} {
    variable levels
    variable centre
    set folder [loopgain_bench::setting DIR]
    set vdd [loopgain_bench::setting VDD]
    set log [spice::run [loopgain_bench::pump_deck [file join $folder pump.sp] $levels $vdd]]
    set entries [loopgain_bench::pump_entries $log $levels]
    foreach entry $entries {
        lassign $entry volts up downs
        puts [format "up_v%s_ua = %.3f" [loopgain_bench::tag $volts] [expr {$up * 1e6}]]
        puts [format "dn16_v%s_ua = %.3f" [loopgain_bench::tag $volts] [expr {[lindex $downs $centre] * 1e6}]]
    }
    puts [format "balance_pct = %.3f" [balance_pct $entries $centre]]

    variable least_on_charge
    spice::run [off_deck [file join $folder off.sp] $levels $vdd]
    set worst {}
    set index 0
    foreach level $levels {
        set charges [case_charges [measure::read_table [file join $folder off_$index.txt]]]
        check_drive [dict get $charges on_dn] [dict get $charges on_up] $least_on_charge
        dict for {name charge} $charges {
            puts [format "%s_v%s_fc = %.4f" $name [loopgain_bench::tag $level] [expr {$charge * 1e15}]]
        }
        lappend worst [list off_dn $level [dict get $charges off_dn]] [list off_up $level [dict get $charges off_up]]
        incr index
    }
    puts [format "off_charge_fc = %.4f" [expr {[worst_charge [lmap entry $worst {list [lrange $entry 0 1] [lindex $entry 2]}]] * 1e15}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch pump_bench::main message]} {
        puts stderr "pump.tcl: $message"
        exit 1
    }
}
