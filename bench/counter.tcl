source [file join [file dirname [file normalize [info script]]] .. tcl inject.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]

namespace eval counter {
    variable root $::root
    variable selections {0 1 2 3}        ;# nsel, N = 5 + nsel
    variable first_step 10               ;# tenths of a GHz: the specification's 1.0 GHz is tried first
    variable lowest_step 5
    variable highest_step 25             ;# taken as failing without a run
    variable bench_cells {injmux dstage dlbias counter_switch}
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

# 1 when fb has every cycle of the source, before and after start.
proc counter::follows {fb_rises start n} {
    if {![string is double -strict $start] || ![regexp {^[1-9][0-9]*$} $n]} {
        error "counter::follows: start \"$start\" and n \"$n\" must be a time and a positive count"
    }
    set before [llength [within $fb_rises 0 $start]]
    set after [llength [within $fb_rises $start Inf]]
    return [expr {$before >= 4 * $n && $after >= 3 * $n + 2}]
}

# 1 when the counter divides by n and keeps sel, selb and gate idle before start,
# then divides by n with sel and gate in the cycle of every tc pulse after it.
# fb comes from the ring's own third stage, which stops swinging rail to rail
# well above the ring's own range (about 1.7 GHz at ss -40 C). A step where it
# loses cycles is taken as a fail, so fmax is never above the highest input
# the stage passes. At or below the first step it is an error.
proc counter::run_passes {path n vdd step} {
    variable first_step
    set table [measure::read_table $path]
    set half [expr {$vdd / 2.0}]

    set fb_rises [edges_of $table fb $half rise]
    set fb_falls [edges_of $table fb $half fall]
    set starts [edges_of $table start $half rise]
    if {[llength $starts] != 1} {
        error "$path: start rises [llength $starts] times, once expected"
    }
    set start [lindex $starts 0]
    if {![follows $fb_rises $start $n]} {
        if {$step > $first_step} {
            puts "counter: N = $n: fb loses cycles of the source at [expr {$step / 10.0}] GHz, taken as a fail"
            return 0
        }
        error "$path: fb rises [llength [within $fb_rises 0 $start]] times before start and [llength [within $fb_rises $start Inf]] after, the source is broken"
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

# SEARCH
# fmax is found by bisection on a grid of tenths of a GHz. The first run is at
# first_step; from a pass the search halves the interval up to highest_step,
# which is taken as failing, and from a fail it steps down until a run passes.
# passes is a command that takes a step and returns 1 or 0. Returns the steps
# run and their results.
proc counter::search {passes} {
    variable first_step
    variable highest_step
    set pass [{*}$passes $first_step]
    if {!$pass} {
        return [confirm $passes $first_step [dict create $first_step 0]]
    }
    set tried [dict create $first_step 1]
    set low $first_step
    set high $highest_step
    while {$high - $low > 1} {
        set step [expr {($low + $high) / 2}]
        set pass [{*}$passes $step]
        dict set tried $step $pass
        if {$pass} {
            set low $step
        } else {
            set high $step
        }
    }
    return $tried
}

# The other ratios need only show that they count wherever the searched one
# does: each runs at that step and steps down from a fail until a run passes,
# so the least fmax over the ratios is found either way.
proc counter::confirm {passes step {tried {}}} {
    variable lowest_step
    if {![dict exists $tried $step]} {
        dict set tried $step [{*}$passes $step]
    }
    while {![dict get $tried $step]} {
        incr step -1
        if {$step < $lowest_step} {
            error "counter: no run passes down to [expr {$lowest_step / 10.0}] GHz"
        }
        dict set tried $step [{*}$passes $step]
    }
    return $tried
}

# Highest step of a search or confirmation that passes with every lower step
# tried passing, in GHz.
proc counter::fmax_of {tried} {
    set steps [lsort -integer [dict keys $tried]]
    return [measure::fmax [lmap step $steps {expr {$step / 10.0}}] [lmap step $steps {dict get $tried $step}]]
}

# DECKS

proc counter::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq {}} {
        error "counter: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

# The cells of the open ring and the counter's supply switch that the netlist
# does not hold come from their schematic netlists, so that a configuration
# that lists the counter alone still runs it on the same ring and switch.
proc counter::includes {netlist} {
    variable root
    variable bench_cells
    set text [spice::read_file $netlist]
    set lines [list ".include \"[setting HEADER]\"" ".include \"$netlist\""]
    foreach cell $bench_cells {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
            set path [file join $root build xschem $cell.spice]
            if {![file isfile $path]} {
                error "counter: no netlist of $cell in the sign-off netlist or at $path"
            }
            lappend lines ".include \"$path\""
        }
    }
    return $lines
}

# One run of bench/counter.spice at one ratio and step, in its own folder.
proc counter::run {folder nsel step} {
    variable root
    set template [split [spice::read_file [file join $root bench counter.spice]] \n]
    set n [expr {5 + $nsel}]
    set period [format %.6e [expr {1e-9 / ($step / 10.0)}]]
    set lines [list [lindex $template 0] {*}[includes [setting NETLIST]]]
    foreach line [lrange $template 1 end] {
        if {[regexp {^\.param nsel1=} $line]} {
            set line ".param nsel1=[expr {$nsel >> 1}] nsel0=[expr {$nsel & 1}] count=$n period=$period"
        }
        lappend lines $line
    }
    set run [file join $folder n${nsel}_f$step]
    file mkdir $run
    spice::write_file [file join $run counter.sp] [join $lines \n]\n
    spice::run [file join $run counter.sp]
    return [file join $run counter.txt]
}

proc counter::run_step {folder nsel vdd step} {
    set n [expr {5 + $nsel}]
    set pass [run_passes [run $folder $nsel $step] $n $vdd $step]
    puts "counter: N = $n [expr {$pass ? {counts} : {fails}}] at [expr {$step / 10.0}] GHz"
    return $pass
}

# One ratio: its search, or its confirmation at a step, printed as name =
# value lines for the parent.
proc counter::one {nsel {step {}}} {
    set folder [setting DIR]
    set vdd [setting VDD]
    set passes [list counter::run_step $folder $nsel $vdd]
    set tried [expr {$step eq {} ? [search $passes] : [confirm $passes $step]}]
    set fmax [fmax_of $tried]
    puts "fmax = $fmax"
    puts "runs = [dict size $tried]"
    set top [expr {int(round($fmax * 10))}]
    puts "power_step = $top"
    puts [format "power_mw = %.4f" [power [file join $folder n${nsel}_f$top counter.txt] $vdd]]
}

# Figures of child processes, one a ratio, read side by side.
proc counter::children {arguments} {
    set channels {}
    foreach {nsel step} $arguments {
        dict set channels $nsel [open |[list [info nameofexecutable] [info script] -n $nsel {*}$step 2>@1] r]
    }
    set figures {}
    set failed {}
    dict for {nsel channel} $channels {
        set text [read $channel]
        foreach line [split [string trimright $text \n] \n] {
            if {![regexp {^\w+ = } $line]} {
                puts $line
            }
        }
        if {[catch {close $channel} message]} {
            lappend failed "N = [expr {5 + $nsel}]: [string trim $text]"
            continue
        }
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $nsel $name $value
            }
        }
        foreach name {fmax runs power_mw power_step} {
            if {![dict exists $figures $nsel $name] || ![string is double -strict [dict get $figures $nsel $name]]} {
                lappend failed "N = [expr {5 + $nsel}]: no $name"
            }
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
    return $figures
}

# MAIN
# N = 5 is searched first, then the other ratios confirm its fmax side by side.
proc counter::main {} {
    variable selections
    set searched [lindex $selections 0]
    set figures [children [list $searched {}]]
    set step [expr {int(round([dict get $figures $searched fmax] * 10))}]
    set others {}
    foreach nsel [lrange $selections 1 end] {
        lappend others $nsel $step
    }
    set figures [dict merge $figures [children $others]]

    set runs 0
    foreach nsel $selections {
        incr runs [dict get $figures $nsel runs]
    }
    set last [lindex $selections end]
    puts [format "fmax_ghz = %.2f" [tcl::mathfunc::min {*}[lmap nsel $selections {dict get $figures $nsel fmax}]]]
    puts "runs = $runs"
    puts [format "power_n8_mw = %.4f" [dict get $figures $last power_mw]]
    puts [format "power_n8_ghz = %.1f" [expr {[dict get $figures $last power_step] / 10.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "-n"} {
        set status [catch {counter::one {*}[lrange $::argv 1 end]} message]
    } else {
        set status [catch counter::main message]
    }
    if {$status} {
        puts stderr "counter: $message"
        exit 1
    }
}
