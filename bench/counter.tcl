source [file join [file dirname [file normalize [info script]]] .. tcl inject.tcl]

namespace eval counter {
    variable selections {0 1 2 3}        ;# nsel, N = 5 + nsel
    variable steps {6 7 8 9 10 11 12 13 14 15 16 18 20}   ;# tenths of a GHz, as in the deck
    variable power_step 8                ;# 0.8 GHz, N = 8
}

# ONE RUN

proc counter::edges_of {table name level edge} {
    return [measure::crossings [measure::column $table time] [measure::column $table $name] $level $edge]
}

proc counter::within {times low high} {
    set result {}
    foreach time $times {
        if {$time > $low && $time < $high} {
            lappend result $time
        }
    }
    return $result
}

# 1 when every sample of the column between low and high is on the given side of the threshold.
proc counter::stays {table name low high threshold side} {
    foreach time [measure::column $table time] value [measure::column $table $name] {
        if {$time <= $low || $time >= $high} continue
        if {($side eq "low") != ($value < $threshold)} {
            return 0
        }
    }
    return 1
}

# 1 when the counter divides by n and keeps sel, selb and gate idle before start,
# then divides by n with sel and gate in the cycle of every tc pulse after it.
proc counter::run_passes {path n vdd} {
    set table [measure::read_table $path]
    set half [expr {$vdd / 2.0}]

    set fb_rises [edges_of $table fb $half rise]
    set fb_falls [edges_of $table fb $half fall]
    set starts [edges_of $table start $half rise]
    if {[llength $starts] != 1} {
        error "$path: start rises [llength $starts] times, once expected"
    }
    set start [lindex $starts 0]
    set before [llength [within $fb_rises 0 $start]]
    set after [llength [within $fb_rises $start Inf]]
    if {$before < 4 * $n || $after < 3 * $n + 2} {
        error "$path: fb rises $before times before start and $after after, the source is broken"
    }
    set tc_rises [edges_of $table tc $half rise]
    set sel_rises [edges_of $table sel $half rise]
    set sel_falls [edges_of $table sel $half fall]
    set gate_rises [edges_of $table gate $half rise]
    set gate_falls [edges_of $table gate $half fall]

    # free running, after N cycles to settle from power-up
    set low [lindex $fb_rises $n]
    set free_clock [within $fb_rises $low $start]
    set free_tc [within $tc_rises $low $start]
    if {[llength $free_tc] < 3 || ![measure::divides_by $free_clock $free_tc $n]} {
        return 0
    }
    foreach {name level} [list sel low selb high gate low] {
        if {![stays $table $name $low $start $half $level]} {
            return 0
        }
    }

    # injection running, from the fb rise before the first window after start
    set opened [within $sel_rises $start Inf]
    if {[llength $opened] == 0} {
        return 0
    }
    set first [inject::last_before $fb_rises [lindex $opened 0]]
    set last [lindex $fb_rises end-1]
    set run_clock [within $fb_rises $first $last]
    set run_tc [within $tc_rises $first $last]
    if {[llength $run_tc] < 3 || ![measure::divides_by $run_clock $run_tc $n]} {
        return 0
    }
    set windows [within $sel_rises $first [lindex $fb_rises end-2]]
    set gates [within $gate_rises $first [lindex $fb_rises end-2]]
    if {[llength $windows] < 2} {
        return 0
    }
    return [inject::select_cycles $fb_rises $fb_falls $run_tc $windows $sel_falls $gates $gate_falls]
}

# Mean supply power over the runs after start, in mW.
proc counter::power {path vdd} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set supply [measure::column $table supply_current]
    set starts [edges_of $table start [expr {$vdd / 2.0}] rise]
    if {[llength $starts] != 1} {
        error "$path: start rises [llength $starts] times, once expected"
    }
    set start [lindex $starts 0]
    set area 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $supply 0 end-1] i1 [lrange $supply 1 end] {
        if {$t0 < $start} continue
        set area [expr {$area + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        set span [expr {$span + $t1 - $t0}]
    }
    if {$span <= 0} {
        error "$path: no data after start"
    }
    return [expr {1e3 * $vdd * $area / $span}]
}

# SWEEP

proc counter::main {folder vdd} {
    variable selections
    variable steps
    variable power_step

    set freqs {}
    set passes {}
    foreach step $steps {
        set pass 1
        foreach nsel $selections {
            set path [file join $folder counter_n${nsel}_f${step}.txt]
            if {![run_passes $path [expr {5 + $nsel}] $vdd]} {
                set pass 0
                puts "counter: N = [expr {5 + $nsel}] fails at [expr {$step / 10.0}] GHz"
            }
        }
        lappend freqs [expr {$step / 10.0}]
        lappend passes $pass
    }
    puts [format "fmax_ghz = %.2f" [measure::fmax $freqs $passes]]
    set path [file join $folder counter_n[lindex $selections end]_f${power_step}.txt]
    puts [format "power_mw = %.4f" [power $path $vdd]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            puts stderr "counter: $name is not set"
            exit 1
        }
    }
    if {[catch {counter::main $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)} message]} {
        puts stderr "counter: $message"
        exit 1
    }
}
