set trim_run_script [file normalize [info script]]
source [file join [file dirname $trim_run_script] ripple.tcl]

namespace eval trim_run {
    variable root $::root
    variable n 8
    variable centre 16
    variable cycles 185                  ;# reference cycles after start: 20 steps of 8 compares after lock, and a margin
    variable neighbours 4                ;# cycles each side of a code change for its baseline charge
    variable settled 10                  ;# cycles of the settled phase error
    variable trim_state 4
    variable locked_state 5
    variable sense Vpump_sense           ;# 0 V source from the pump output to vctrl in the bench's core
    variable config bench/trim_run.toml
}

# BENCH CORE
# A copy of the core with a 0 V source between the pump output and vctrl, so
# that the pump's own current can be integrated. Its positive current flows
# into vctrl.
proc trim_run::core_copy {source path} {
    variable sense
    set text [spice::read_file $source]
    set pattern {(\nxpump(?:\s+\S+)+?)\s+vctrl(\s+vdd\s+vss\s+cpump\n)}
    if {[regexp -all $pattern $text] != 1} {
        error "trim_run::core_copy: $source has no single xpump line ending in vctrl vdd vss cpump"
    }
    regsub $pattern $text "\\1 pump_out\\2$sense pump_out vctrl 0\n" text
    if {[regexp -all {\n\.ends} $text] != 1} {
        error "trim_run::core_copy: $source holds more than one subcircuit"
    }
    spice::write_file $path $text
    return $path
}

# CYCLES
# Cycle k runs from half a period before reference rise k to half a period
# after it, so it holds the whole compare of that edge and any code switch
# that follows it. The first and last rises have no cycle.
proc trim_run::cycle_bounds {refs} {
    set refs [measure::edges trim_run::cycle_bounds "reference rises" $refs 3]
    set result {}
    foreach before [lrange $refs 0 end-2] ref [lrange $refs 1 end-1] after [lrange $refs 2 end] {
        lappend result [list [expr {($before + $ref) / 2.0}] $ref [expr {($ref + $after) / 2.0}]]
    }
    return $result
}

# Linear interpolation of a column at each of a sorted list of times, every
# time within the table.
proc trim_run::values_at {times values at} {
    set result {}
    set last [expr {[llength $times] - 1}]
    foreach time $at {
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            error "trim_run::values_at: time $time lies outside the table"
        }
        set index [lsearch -sorted -real -bisect $times $time]
        if {$index >= $last} {
            lappend result [lindex $values $last]
            continue
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend result [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
    }
    return $result
}

# Binary codes from bit columns, most significant first, each bit high at or
# above half the supply.
proc trim_run::codes_at {table names vdd at} {
    set times [measure::numbers trim_run::codes_at time [measure::column $table time]]
    set level [expr {[measure::to_double trim_run::codes_at vdd $vdd] / 2.0}]
    set codes [lrepeat [llength $at] 0]
    foreach name $names {
        set values [measure::numbers trim_run::codes_at $name [measure::column $table $name]]
        set bits [lmap value [values_at $times $values $at] {expr {$value >= $level}}]
        set codes [lmap code $codes bit $bits {expr {2 * $code + $bit}}]
    }
    return $codes
}

# Charge of each cycle: the trapezoidal integral of current from its start to
# its stop, with both ends interpolated.
proc trim_run::charges {times current bounds} {
    set times [measure::numbers trim_run::charges times $times]
    set current [measure::numbers trim_run::charges current $current]
    measure::same_length trim_run::charges times $times current $current
    measure::at_least trim_run::charges times $times 2
    set sum 0.0
    set running [list $sum]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
        if {$t1 < $t0} {
            error "trim_run::charges: times are not sorted at $t0 then $t1"
        }
        set sum [expr {$sum + ($i0 + $i1) * ($t1 - $t0) / 2.0}]
        lappend running $sum
    }
    set last [expr {[llength $times] - 1}]
    set result {}
    foreach bound $bounds {
        lassign $bound start ref stop
        set ends {}
        foreach time [list $start $stop] {
            if {$time < [lindex $times 0] || $time > [lindex $times end]} {
                error "trim_run::charges: cycle end $time lies outside the table"
            }
            set index [lsearch -sorted -real -bisect $times $time]
            set index [expr {min($index, $last)}]
            set t0 [lindex $times $index]
            set i0 [lindex $current $index]
            set level $i0
            if {$index < $last && [lindex $times $index+1] > $t0} {
                set level [expr {$i0 + ([lindex $current $index+1] - $i0) * ($time - $t0) / ([lindex $times $index+1] - $t0)}]
            }
            lappend ends [expr {[lindex $running $index] + ($i0 + $level) * ($time - $t0) / 2.0}]
        }
        lappend result [expr {[lindex $ends 1] - [lindex $ends 0]}]
    }
    return $result
}

# Phase error at the mux output of the compare in each cycle, as
# measure::injection_errors takes it (the fb rise plus the free fb to mux
# delay, less the injected mux rise), or empty where the cycle has none.
proc trim_run::cycle_errors {edges bounds} {
    foreach name {gate ref fb mux} {
        if {![dict exists $edges $name]} {
            error "trim_run::cycle_errors: no $name edges"
        }
        set $name [dict get $edges $name]
    }
    set errors [measure::injection_errors $gate $ref $fb $mux]
    set compared {}
    foreach window [measure::gate_windows $gate $ref $fb] {
        lassign $window next_gate rise ring
        if {$rise ne {} && $ring ne {} && [measure::first_between $mux $rise $next_gate] ne {}} {
            lappend compared $rise
        }
    }
    if {[llength $compared] != [llength $errors]} {
        error "trim_run::cycle_errors: [llength $errors] errors for [llength $compared] compares"
    }
    set result {}
    foreach bound $bounds {
        lassign $bound start - stop
        set value {}
        foreach rise $compared error $errors {
            if {$rise >= $start && $rise < $stop} {
                set value $error
                break
            }
        }
        lappend result $value
    }
    return $result
}

# THE TRIM'S STEPS

# Cycles whose code differs from the cycle before.
proc trim_run::changes {codes} {
    set result {}
    set index 0
    foreach before [lrange $codes 0 end-1] after [lrange $codes 1 end] {
        incr index
        if {$after != $before} {
            lappend result $index
        }
    }
    return $result
}

proc trim_run::median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Excess charge of each cycle over the median of the count cycles before and
# after it that hold no code change, or empty where either side has fewer.
proc trim_run::excess {charges codes count} {
    set charges [measure::numbers trim_run::excess charges $charges]
    measure::same_length trim_run::excess charges $charges codes $codes
    set changed [changes $codes]
    set last [expr {[llength $charges] - 1}]
    set result {}
    for {set k 0} {$k <= $last} {incr k} {
        set before {}
        for {set j [expr {$k - 1}]} {$j >= 0 && [llength $before] < $count} {incr j -1} {
            if {$j ni $changed} {
                lappend before [lindex $charges $j]
            }
        }
        set after {}
        for {set j [expr {$k + 1}]} {$j <= $last && [llength $after] < $count} {incr j} {
            if {$j ni $changed} {
                lappend after [lindex $charges $j]
            }
        }
        if {[llength $before] < $count || [llength $after] < $count} {
            lappend result {}
        } else {
            lappend result [expr {[lindex $charges $k] - [median [concat $before $after]]}]
        }
    }
    return $result
}

# The cycle whose state first leaves the trim state for the locked state, and
# the code there. held is 1 when the code stays the same to the last cycle.
proc trim_run::freeze {codes states} {
    variable trim_state
    variable locked_state
    measure::same_length trim_run::freeze codes $codes states $states
    set trimmed 0
    set index 0
    foreach state $states {
        if {$state == $trim_state} {
            set trimmed 1
        } elseif {$trimmed && $state == $locked_state} {
            set code [lindex $codes $index]
            set held 1
            foreach later [lrange $codes $index end] {
                if {$later != $code} {
                    set held 0
                }
            }
            return [dict create cycle $index code $code held $held]
        }
        incr index
    }
    error [expr {$trimmed ? "trim_run::freeze: the trim never finished (state $locked_state after $trim_state)"
        : "trim_run::freeze: the logic never entered the trim state $trim_state"}]
}

# The cycle's value with the largest magnitude among those at the given
# cycles, as {cycle value}, or empty where none has a value.
proc trim_run::largest {values cycles} {
    set best {}
    foreach cycle $cycles {
        set value [lindex $values $cycle]
        if {$value eq {}} continue
        if {$best eq {} || abs($value) > abs([lindex $best 1])} {
            set best [list $cycle $value]
        }
    }
    return $best
}

# THE RUN'S TABLE
# One row a cycle: the reference rise, the code, early, the state and lock at
# the cycle's stop (the falling reference edge, where the logic samples
# early), the phase error of its compare and its charge. needs is the fewest
# cycles the run must have.
proc trim_run::cycles_of {table vdd needs} {
    foreach name {time v(xcore.ref) v(early) v(lock) v(state2) v(state1) v(state0)
            v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)} {
        measure::column $table $name
    }
    variable sense
    set current "i(v.xcore.[string tolower $sense])"
    set times [measure::numbers trim_run::cycles_of time [measure::column $table time]]
    set level [expr {$vdd / 2.0}]
    set refs [measure::crossings $times [measure::column $table v(xcore.ref)] $level rise]
    if {[llength $refs] < $needs + 2} {
        error "trim_run::cycles_of: [expr {max(0, [llength $refs] - 2)}] whole reference cycles, needs $needs"
    }
    set bounds [cycle_bounds $refs]
    set stops [lmap bound $bounds {lindex $bound 2}]
    set edges [loop::edges $table $vdd]
    set rows [dict create \
        ref [lmap bound $bounds {lindex $bound 1}] \
        code [codes_at $table {v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)} $vdd $stops] \
        early [codes_at $table {v(early)} $vdd $stops] \
        state [codes_at $table {v(state2) v(state1) v(state0)} $vdd $stops] \
        lock [codes_at $table {v(lock)} $vdd $stops] \
        error [cycle_errors $edges $bounds] \
        charge [charges $times [measure::column $table $current] $bounds]]
    dict set rows excess [excess [dict get $rows charge] [dict get $rows code] $::trim_run::neighbours]
    return $rows
}

# The figures of a run's rows. capacitance turns charge into a vctrl step.
# Lock must rise once and stay high to the end, and lol must never rise.
proc trim_run::summary {rows capacitance lock_rises lock_falls lol_rises} {
    variable settled
    variable neighbours
    set capacitance [measure::to_double trim_run::summary capacitance $capacitance]
    set codes [dict get $rows code]
    set frozen [freeze $codes [dict get $rows state]]
    set count [llength $codes]
    set last [dict get $frozen cycle]

    set changed [changes $codes]
    set excess [dict get $rows excess]
    foreach cycle $changed {
        if {[lindex $excess $cycle] eq {}} {
            error "trim_run::summary: the code change at cycle $cycle has fewer than $neighbours steady cycles on a side"
        }
    }

    # steady cycles from the first locked one
    set first [lsearch -exact [dict get $rows lock] 1]
    if {$first < 0} {
        error "trim_run::summary: lock is never asserted at a cycle's end"
    }
    set steady {}
    for {set k $first} {$k < $count} {incr k} {
        if {$k ni $changed} {
            lappend steady $k
        }
    }

    # settled phase error
    set errors [lrange [dict get $rows error] end-[expr {$settled - 1}] end]
    if {$count < $settled || {} in $errors} {
        error "trim_run::summary: the last $settled cycles do not all hold a compare"
    }
    if {$count - 1 - $last < 1} {
        error "trim_run::summary: no cycle after the freeze at cycle $last"
    }
    set mean [expr {[tcl::mathop::+ {*}$errors] / double($settled)}]
    set spread [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}]

    set at_change [largest $excess $changed]
    set without [largest $excess $steady]
    set held [expr {$lock_rises == 1 && $lock_falls == 0 && $lol_rises == 0}]
    return [dict create frozen_code [dict get $frozen code] frozen_cycle $last \
        frozen_held [dict get $frozen held] changes $changed \
        settled_error_mean $mean settled_error_spread $spread \
        at_change $at_change without_change $without \
        capacitance $capacitance lock_held $held first_locked $first]
}

proc trim_run::write_rows {path rows capacitance} {
    set lines [list [format "%5s %12s %4s %5s %5s %4s %10s %10s %10s %8s" \
        cycle ref_ns code early state lock error_ps charge_fc excess_fc step_mv]]
    set k 0
    foreach ref [dict get $rows ref] code [dict get $rows code] early [dict get $rows early] \
            state [dict get $rows state] lock [dict get $rows lock] error [dict get $rows error] \
            charge [dict get $rows charge] excess [dict get $rows excess] {
        set fields [list - - -]
        if {$error ne {}} {
            lset fields 0 [format %.2f [expr {$error * 1e12}]]
        }
        if {$excess ne {}} {
            lset fields 1 [format %.3f [expr {$excess * 1e15}]]
            lset fields 2 [format %.3f [expr {$excess / $capacitance * 1e3}]]
        }
        lassign $fields error_text excess_text step_text
        lappend lines [format "%5d %12.4f %4d %5d %5d %4d %10s %10.3f %10s %8s" $k [expr {$ref * 1e9}] \
            $code $early $state $lock $error_text [expr {$charge * 1e15}] $excess_text $step_text]
        incr k
    }
    spice::write_file $path [join $lines \n]\n
}

# ONE RUN
# The loop bench's band search and lock voltage, the trim preset from the
# offset deck for comparison, then the whole transistor loop with the logic
# from the lock voltage, the band under override and the trim free from its
# centre code.

proc trim_run::stage {name} {
    variable started
    if {![info exists started]} {
        set started [clock milliseconds]
    }
    puts stderr [format "trim-run: %s (at %.0f s)" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc trim_run::one {cycles} {
    variable root
    variable n
    variable centre
    variable sense
    set tref $mdll::tref
    set folder [mdll::setting DIR]
    set vdd [mdll::setting VDD]

    stage "measure blocks: band search"
    lassign [mdll::band_search $folder $n] band vpre_period vpre
    stage "measure blocks: lock voltage of band $band"
    lassign [mdll::preset $folder $n $band $vpre_period $vpre] vfast vcurve levels periods
    lassign [ripple::lock_voltage $folder $n $band $vcurve $levels $periods] vlock period
    stage [format "measure blocks: offset deck at vlock %.3f V and loop capacitance" $vlock]
    set measured [mdll::offsets_at $vlock]
    set early [dict get $measured early]
    set zeros [dict get $measured zeros]
    set preset [mdll::trim_code [dict map {code zero} $zeros {expr {$zero - $early}}]]
    set capacitance [mdll::loop_capacitance $folder [format %.4f $vlock]]

    stage "band $band, trim free from $centre, preset code $preset"
    set step [expr {$tref / $n / $mdll::loop_steps}]
    set params [dict merge [mdll::ratio_params $n] [mdll::band_params $band] [mdll::trim_params $centre] \
        [list vdd $vdd vstart [format %.5f $vlock] tstep $step tcycles $cycles]]

    stage "deck: core with $sense, $cycles cycles from vctrl [format %.3f $vlock] V"
    set run [file join $folder loop]
    file mkdir $run
    set core [core_copy [file join $root spice mdll_core.spice] [file join $run mdll_core_sense.spice]]
    set current "i(v.xcore.[string tolower $sense])"
    set setup [dict merge [mdll::setup] [list logic [list n $n band $band trim $centre trim_override 0] \
        core $core vectors [list v(early) $current]]]

    stage "run"
    set failure {}
    if {[catch {loop::run $run {} $params $setup} figures]} {
        set failure $figures
        set figures {}
    }

    stage "read"
    set table [measure::read_table [file join $run loop.txt]]
    set times [measure::column $table time]
    set level [expr {$vdd / 2.0}]
    set lock_rises [llength [measure::crossings $times [measure::column $table v(lock)] $level rise]]
    set lock_falls [llength [measure::crossings $times [measure::column $table v(lock)] $level fall]]
    set lol_rises [llength [measure::crossings $times [measure::column $table v(lol)] $level rise]]
    set rows [cycles_of $table $vdd 20]
    write_rows [file join $run trim_cycles.txt] $rows $capacitance

    puts "band = $band"
    puts [format "vlock = %.4f" $vlock]
    puts "preset = $preset"
    puts [format "early_ps = %.2f" [expr {$early * 1e12}]]
    puts [format "early_mux_ps = %.2f" [expr {($early + [dict get $measured mux]) * 1e12}]]
    dict for {code zero} $zeros {
        puts [format "zero_c%d_ps = %.2f" $code [expr {$zero * 1e12}]]
    }
    puts [format "capacitance_pf = %.4f" [expr {$capacitance * 1e12}]]
    puts "cycles = [llength [dict get $rows code]]"
    puts "table = [file join $run trim_cycles.txt]"
    puts "lock_rises = $lock_rises"
    puts "lock_falls = $lock_falls"
    puts "lol_rises = $lol_rises"

    # Each change is printed before the summary, which can fail.
    set codes [dict get $rows code]
    foreach cycle [changes $codes] {
        set excess [lindex [dict get $rows excess] $cycle]
        if {$excess eq {}} {
            puts [format "change_c%d = %d %d - -" $cycle [lindex $codes $cycle-1] [lindex $codes $cycle]]
            continue
        }
        puts [format "change_c%d = %d %d %.3f %.3f" $cycle [lindex $codes $cycle-1] [lindex $codes $cycle] \
            [expr {$excess * 1e15}] [expr {$excess / $capacitance * 1e3}]]
    }
    set summary [summary $rows $capacitance $lock_rises $lock_falls $lol_rises]
    puts "frozen_code = [dict get $summary frozen_code]"
    puts "frozen_cycle = [dict get $summary frozen_cycle]"
    puts "frozen_held = [dict get $summary frozen_held]"
    puts "first_locked = [dict get $summary first_locked]"
    puts [format "settled_error_mean_ps = %.2f" [expr {[dict get $summary settled_error_mean] * 1e12}]]
    puts [format "settled_error_spread_ps = %.2f" [expr {[dict get $summary settled_error_spread] * 1e12}]]
    foreach name {at_change without_change} {
        set worst [dict get $summary $name]
        if {$worst eq {}} {
            puts "${name}_cycle = none"
            continue
        }
        lassign $worst cycle excess
        puts "${name}_cycle = $cycle"
        puts [format "${name}_fc = %.3f" [expr {$excess * 1e15}]]
        puts [format "${name}_mv = %.3f" [expr {$excess / $capacitance * 1e3}]]
    }
    puts "lock_held = [dict get $summary lock_held]"
    if {$failure ne {}} {
        error "trim-run: the loop run's own figures failed: $failure"
    }
    loop::print $figures
    if {![dict get $summary lock_held] || ![dict get $summary frozen_held]} {
        error "trim-run: lock or the frozen code did not hold"
    }
}

# DRIVER
# The run goes through signoff sim of the bench at tt in build/trim-run, with
# signoff's own output in its log. The run's stage lines are echoed as they
# appear in its command.log.

proc trim_run::echo {path seen} {
    if {![file isfile $path]} {
        return $seen
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    foreach line [lrange $lines $seen end] {
        if {[string match "trim-run: *" $line]} {
            puts $line
        }
    }
    return [llength $lines]
}

proc trim_run::copy_output {channel log} {
    while {[gets $channel line] >= 0} {
        puts $log $line
    }
    if {[eof $channel]} {
        set ::trim_run::finished 1
    }
}

proc trim_run::watch {path} {
    variable seen
    variable watcher
    set seen [echo $path $seen]
    set watcher [after 5000 [list trim_run::watch $path]]
}

proc trim_run::main {bench} {
    variable root
    variable config
    variable seen 0
    set folder [file join $root build trim-run]
    file mkdir $folder
    set log_path [file join $folder $bench.log]
    set out [file join $folder $bench]
    set progress [file join $out spec $bench tt command.log]
    puts "trim-run: signoff sim $config $bench --corner tt, log $log_path"
    set command [list signoff sim $config $bench --corner tt -j 1 --out $out]
    set log [open $log_path w]
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list trim_run::copy_output $channel $log]
    watch $progress
    vwait ::trim_run::finished
    after cancel $::trim_run::watcher
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close $log
    set seen [echo $progress $seen]

    set figures {}
    if {[file isfile $progress]} {
        set channel [open $progress r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\w+) = (.+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        close $channel
    }
    puts "trim-run summary, tt, N = $::trim_run::n, bench $bench:"
    foreach name {band vlock preset cycles frozen_code frozen_cycle frozen_held settled_error_mean_ps
            settled_error_spread_ps at_change_cycle at_change_fc at_change_mv without_change_cycle
            without_change_fc without_change_mv lock_rises lock_falls lol_rises lock_held table} {
        puts [format "  %-24s %s" $name [expr {[dict exists $figures $name] ? [dict get $figures $name] : "missing"}]]
    }
    dict for {name value} $figures {
        if {[string match change_c* $name]} {
            lassign $value from to fc mv
            puts [format "  code change at cycle %s: %s to %s, excess %s fC, %s mV" [string range $name 8 end] $from $to $fc $mv]
        }
    }
    if {$status} {
        puts "trim-run: failed ([string trim $message]), see $log_path and $progress"
        return 1
    }
    if {![dict exists $figures lock_held] || [dict get $figures lock_held] != 1
            || ![dict exists $figures frozen_code]} {
        puts "trim-run: the trim did not freeze with lock held"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq $trim_run_script} {
    set cycles $trim_run::cycles
    set bench {}
    foreach {option value} $argv {
        switch -- $option {
            -cycles { set cycles $value }
            -bench { set bench $value }
            default {
                puts stderr "trim-run: unknown option $option (-cycles, -bench)"
                exit 2
            }
        }
    }
    if {$bench ne {}} {
        exit [trim_run::main $bench]
    }
    if {![string is integer -strict $cycles] || $cycles < 20} {
        puts stderr "trim-run: -cycles \"$cycles\" is not an integer of 20 or more"
        exit 2
    }
    if {[catch {trim_run::one $cycles} message]} {
        puts stderr $message
        exit 1
    }
}
