set ripple_script [file normalize [info script]]
source [file join [file dirname $ripple_script] mdll.tcl]

namespace eval ripple {
    variable root $::root
    variable n 8
    variable settle_cycles 22            ;# reference cycles from start to the window
    variable ripple_cycles 100           ;# reference cycles in one ripple period (1 MHz)
    variable ripple_pp 20e-3             ;# V, peak to peak, so the sine's amplitude is 10 mV
    variable ref_first 1.125e-9          ;# mid-rise of the deck's ideal reference source
    variable config bench/ripple.toml
}

# MEASUREMENT

# Time errors of the output rises over one ripple period. The window starts
# at the first reference edge at or after start and holds n rises for each of
# cycles reference cycles, from the first rise at or after that edge. Rise m
# is labelled with its reference edge k = k0 + m / n and its index j = m % n,
# and its error is its time less r(k) + j Tref / n, Tref being the window's
# mean reference period. The supply jitter is the peak-to-peak of the errors
# once each index's own mean over the window is removed, since the injection
# gives every index a fixed error of its own.
proc ripple::edge_errors {rises refs n start cycles} {
    foreach {name value} [list n $n cycles $cycles] {
        if {![string is integer -strict $value] || $value < 2} {
            error "ripple::edge_errors: $name \"$value\" is not an integer of 2 or more"
        }
    }
    set rises [measure::numbers ripple::edge_errors rises $rises]
    set refs [measure::numbers ripple::edge_errors "reference edges" $refs]
    measure::increasing ripple::edge_errors rises $rises
    measure::increasing ripple::edge_errors "reference edges" $refs
    lassign [window_bounds $refs $start $cycles] k0 begin stop
    set slot [expr {($stop - $begin) / double($cycles * $n)}]

    # rises of the window
    set first [lsearch -sorted -real -bisect $rises $begin]
    if {$first < 0 || [lindex $rises $first] < $begin} {
        incr first
    }
    set count [expr {$n * $cycles}]
    if {$first + $count > [llength $rises]} {
        error "ripple::edge_errors: [expr {[llength $rises] - $first}] rises from the window's first reference edge, one ripple period needs $count"
    }
    set window [lrange $rises $first [expr {$first + $count - 1}]]
    set previous {}
    set m 0
    foreach time $window {
        if {$previous ne {}} {
            set ratio [expr {($time - $previous) / $slot}]
            if {$ratio < 0.5 || $ratio > 1.5} {
                error [format "ripple::edge_errors: rise %d of the window comes %.1f ps after the one before, not one output period (a missing or extra edge)" \
                    $m [expr {($time - $previous) * 1e12}]]
            }
        }
        set previous $time
        incr m
    }

    # errors against the grid and each index's mean
    set errors {}
    set sums [lrepeat $n 0.0]
    set m 0
    foreach time $window {
        set k [expr {$k0 + $m / $n}]
        set j [expr {$m % $n}]
        set error [expr {$time - ([lindex $refs $k] + $j * $slot)}]
        lappend errors $error
        lset sums $j [expr {[lindex $sums $j] + $error}]
        incr m
    }
    set means [lmap sum $sums {expr {$sum / $cycles}}]
    set residuals {}
    set m 0
    foreach error $errors {
        lappend residuals [expr {$error - [lindex $means [expr {$m % $n}]]}]
        incr m
    }

    # the ring's median period in each reference cycle
    set medians {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set lengths {}
        for {set index 1} {$index < $n} {incr index} {
            set m [expr {$cycle * $n + $index}]
            lappend lengths [expr {[lindex $window $m] - [lindex $window [expr {$m - 1}]]}]
        }
        lappend medians [lindex [lsort -real $lengths] [expr {($n - 1) / 2}]]
    }

    return [dict create \
        sj_pp [expr {[tcl::mathfunc::max {*}$residuals] - [tcl::mathfunc::min {*}$residuals]}] \
        raw_pp [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}] \
        pattern_pp [expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}] \
        ring_dev_pp_pct [expr {100.0 * ([tcl::mathfunc::max {*}$medians] - [tcl::mathfunc::min {*}$medians]) / $slot}] \
        edges $count first [lindex $window 0] last [lindex $window end] \
        begin $begin stop $stop \
        errors $errors means $means residuals $residuals]
}

# The first reference edge at or after start and the edge cycles later.
proc ripple::window_bounds {refs start cycles} {
    set refs [measure::numbers ripple::window_bounds "reference edges" $refs]
    measure::increasing ripple::window_bounds "reference edges" $refs
    set start [measure::to_double ripple::window_bounds start $start]
    set k0 [lsearch -sorted -real -bisect $refs $start]
    if {$k0 < 0 || [lindex $refs $k0] < $start} {
        incr k0
    }
    if {$k0 + $cycles >= [llength $refs]} {
        error "ripple::window_bounds: [expr {max(0, [llength $refs] - $k0)}] reference edges from start, one ripple period needs [expr {$cycles + 1}]"
    }
    return [list $k0 [lindex $refs $k0] [lindex $refs [expr {$k0 + $cycles}]]]
}

# The run's table over the window from begin to stop: the rises of the loop
# run through half the nominal supply (loop::edges), the peak-to-peak of
# vctrl, and whether the logic's lock stayed above half the supply at every
# sample.
proc ripple::window_table {path vdd begin stop} {
    set vdd [measure::to_double ripple::window_table vdd $vdd]
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set level [expr {$vdd / 2.0}]
    set vctrl {}
    set locked 1
    set samples 0
    foreach time $times control [measure::column $table v(vctrl)] lock [measure::column $table v(lock)] {
        if {$time < $begin || $time > $stop} continue
        lappend vctrl $control
        if {$lock <= $level} {
            set locked 0
        }
        incr samples
    }
    if {$samples < 2} {
        error "ripple::window_table: $samples samples of $path lie in the window from $begin to $stop"
    }
    return [dict create edges [loop::edges $table $vdd] locked $locked \
        vctrl_pp [expr {[tcl::mathfunc::max {*}$vctrl] - [tcl::mathfunc::min {*}$vctrl]}]]
}

# Worst phase error at the mux of the compares whose gate opens in the window.
proc ripple::window_lock_error {edges begin stop} {
    set gates {}
    foreach time [dict get $edges gate] {
        if {$time >= $begin && $time < $stop} {
            lappend gates $time
        }
    }
    if {[llength $gates] == 0} {
        error "ripple::window_lock_error: no compare in the window"
    }
    set errors [measure::injection_errors $gates [dict get $edges ref] [dict get $edges fb] [dict get $edges mux]]
    return [tcl::mathfunc::max {*}[lmap value $errors {expr {abs($value)}}]]
}

# ONE CORNER
# The loop bench's band search, lock voltage and trim, then the whole
# transistor loop with the logic, started at the lock voltage with the ripple
# on the supply from t = 0.

proc ripple::stage {name} {
    variable started
    if {![info exists started]} {
        set started [clock milliseconds]
    }
    puts stderr [format "ripple %s: %s (at %.0f s)" [mdll::setting CORNER] $name \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# The window runs take four times the loop's time step, which leaves their
# ring about 1% slow at the lock voltage, so the curve is scaled by the ring
# at vcurve on the loop's own step. Returns vlock and that ring's period.
proc ripple::lock_voltage {folder n band vcurve levels periods} {
    set tref $mdll::tref
    set step [expr {$tref / $n / $mdll::loop_steps}]
    set ring [dict merge [mdll::ratio_params $n] [mdll::band_params $band] [list vdd [mdll::setting VDD] tstep $step]]
    set period [lindex [loop::ring_periods [file join $folder lock] {} $ring [list $vcurve] [mdll::setup]] 0]
    set scale [expr {$period * $n / $tref}]
    return [list [loop::preset_voltage $levels [lmap value $periods {expr {$value * $scale}}] $n $tref 0] $period]
}

proc ripple::one {settle cycles} {
    variable n
    variable ripple_pp
    variable ref_first
    set tref $mdll::tref
    set folder [mdll::setting DIR]
    set vdd [mdll::setting VDD]

    stage "band search"
    lassign [mdll::band_search $folder $n] band vpre_period vpre
    stage "lock voltage of band $band"
    lassign [mdll::preset $folder $n $band $vpre_period $vpre] vfast vcurve levels periods

    stage [format "ring at %.3f V on the loop's time step" $vcurve]
    set step [expr {$tref / $n / $mdll::loop_steps}]
    lassign [lock_voltage $folder $n $band $vcurve $levels $periods] vlock period

    stage [format "trim at vlock %.3f V" $vlock]
    set measured [mdll::offsets_at $vlock]
    set early [dict get $measured early]
    set trim [mdll::trim_code [dict map {code zero} [dict get $measured zeros] {expr {$zero - $early}}]]

    set frequency [expr {1.0 / ($cycles * $tref)}]
    set supply [format "sin(%s %.6g %.6g 0 0 0)" $vdd [expr {$ripple_pp / 2.0}] $frequency]
    set tcycles [expr {$settle + $cycles + 1}]
    stage [format "closed loop with the logic, %d cycles, trim %d, vctrl from %.3f V, supply %s" \
        $tcycles $trim $vlock $supply]
    set params [dict merge [mdll::ratio_params $n] [mdll::band_params $band] [mdll::trim_params $trim] \
        [list vdd $vdd vstart [format %.5f $vlock] tstep $step tcycles $tcycles]]
    set run [file join $folder loop]
    set figures [loop::run $run {} $params \
        [dict merge [mdll::setup] [list logic [list n $n band $band trim $trim] supply $supply]]]

    stage "supply jitter"
    set start [expr {$mdll::tbegin + $settle * $tref}]
    set refs {}
    for {set k 0} {$k <= $tcycles + 3} {incr k} {
        lappend refs [expr {$ref_first + $k * $tref}]
    }
    # The clk_out rises are read, as the serializer sees them, so the clock
    # buffer's own supply sensitivity is counted with the ring's. The grid is
    # the ideal reference source's, not the received reference.
    lassign [window_bounds $refs $start $cycles] k0 begin stop
    set window [window_table [file join $run loop.txt] $vdd $begin $stop]
    set edges [dict get $window edges]
    set jitter [edge_errors [dict get $edges clk] $refs $n $start $cycles]
    set compare [window_lock_error $edges $begin $stop]
    set stayed [expr {[dict get $window locked] && [dict get $figures logic_lol] == 0}]
    stage "done"

    puts "band = $band"
    puts [format "vpre = %.4f" $vpre]
    puts [format "vlock_curve = %.4f" $vcurve]
    puts [format "ring_curve_ps = %.2f" [expr {$period * 1e12}]]
    puts [format "vlock = %.4f" $vlock]
    puts "trim = $trim"
    puts [format "ripple_mv_pp = %.1f" [expr {$ripple_pp * 1e3}]]
    puts [format "ripple_mhz = %.4g" [expr {$frequency / 1e6}]]
    puts "settle_cycles = $settle"
    puts "window_cycles = $cycles"
    puts [format "window_ns = %.3f %.3f" [expr {[dict get $jitter begin] * 1e9}] [expr {[dict get $jitter stop] * 1e9}]]
    puts "edges = [dict get $jitter edges]"
    puts [format "sj_pp_ps = %.3f" [expr {[dict get $jitter sj_pp] * 1e12}]]
    puts [format "raw_pp_ps = %.3f" [expr {[dict get $jitter raw_pp] * 1e12}]]
    puts [format "pattern_pp_ps = %.3f" [expr {[dict get $jitter pattern_pp] * 1e12}]]
    puts [format "index_means_ps = %s" [join [lmap value [dict get $jitter means] {format %.2f [expr {$value * 1e12}]}] " "]]
    puts [format "ring_dev_pp_pct = %.4f" [dict get $jitter ring_dev_pp_pct]]
    puts [format "vctrl_pp_mv = %.3f" [expr {[dict get $window vctrl_pp] * 1e3}]]
    puts [format "window_lock_error_ps = %.3f" [expr {$compare * 1e12}]]
    puts "window_locked = [dict get $window locked]"
    puts "stayed_locked = $stayed"
    loop::print $figures
}

# ALL CORNERS
# Each corner runs as signoff sim of the bench in a folder of its own under
# build/BENCH, side by side. signoff's own output goes to the corner's log.
# The bench's output stays in the run's command.log, whose stage lines are
# echoed as they appear and whose figures make the summary.

proc ripple::finish {corner channel} {
    variable running
    variable logs
    set log [dict get $logs $corner]
    while {[gets $channel line] >= 0} {
        puts $log $line
    }
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close $log
    dict set running $corner [expr {$status ? "failed: [string trim $message]" : "done"}]
    set ::ripple::finished $corner
}

proc ripple::echo_stages {} {
    variable progress
    variable echoed
    dict for {corner path} $progress {
        if {![file isfile $path]} continue
        set channel [open $path r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        foreach line [lrange $lines [dict get $echoed $corner] end] {
            if {[regexp {^ripple \S+: } $line]} {
                puts $line
            }
        }
        dict set echoed $corner [llength $lines]
    }
}

proc ripple::watch {} {
    variable watcher
    echo_stages
    set watcher [after 5000 ripple::watch]
}

proc ripple::main {corners bench} {
    variable root
    variable config
    variable running {}
    set corners [split [string map {, " "} $corners]]
    set corners [lsearch -all -inline -not -exact $corners {}]
    if {[llength $corners] == 0} {
        error "ripple: no corners given"
    }
    set folder [file join $root build $bench]
    file mkdir $folder
    variable progress {}
    variable echoed {}
    variable logs {}
    foreach corner $corners {
        set log [file join $folder $corner.log]
        set out [file join $folder $corner]
        puts "ripple $corner: signoff sim $config $bench --corner $corner, log $log"
        set command [list signoff sim $config $bench --corner $corner -j 1 --out $out]
        dict set logs $corner [open $log w]
        set channel [open |[list {*}$command 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ripple::finish $corner $channel]
        dict set running $corner running
        dict set progress $corner [file join $out spec $bench $corner command.log]
        dict set echoed $corner 0
    }
    watch
    for {set index 0} {$index < [llength $corners]} {incr index} {
        vwait ::ripple::finished
    }
    after cancel $::ripple::watcher
    echo_stages

    # summary
    set names {ripple_mv_pp ripple_mhz sj_pp_ps raw_pp_ps pattern_pp_ps edges ring_dev_pp_pct vctrl_pp_mv band trim vlock stayed_locked}
    set layout "%-6s %12s %10s %8s %9s %13s %5s %15s %11s %4s %4s %6s %13s"
    set failed 0
    set rows [list [format $layout corner {*}$names]]
    foreach corner $corners {
        set figures {}
        set state [dict get $running $corner]
        set path [dict get $progress $corner]
        if {[file isfile $path]} {
            set channel [open $path r]
            foreach line [split [read $channel] \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                    dict set figures $name $value
                }
            }
            close $channel
        }
        foreach name $names {
            if {![dict exists $figures $name]} {
                set state "no $name in the log"
                break
            }
        }
        if {$state eq "done" && [dict get $figures stayed_locked] != 1} {
            set state "lost lock in the window"
        }
        if {$state ne "done"} {
            incr failed
            lappend rows [format "%-6s %s" $corner $state]
            continue
        }
        lappend rows [format $layout $corner {*}[lmap name $names {dict get $figures $name}]]
    }
    puts "ripple summary, N = $::ripple::n, bench $bench:"
    puts [join $rows \n]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq $ripple_script} {
    set settle $ripple::settle_cycles
    set cycles $ripple::ripple_cycles
    set corners {}
    set bench ripple
    foreach {option value} $argv {
        switch -- $option {
            -settle { set settle $value }
            -cycles { set cycles $value }
            -ripple_mv { set ripple::ripple_pp [expr {$value * 1e-3}] }
            -corners { set corners $value }
            -bench { set bench $value }
            default {
                puts stderr "ripple: unknown option $option (-settle, -cycles, -ripple_mv, -corners, -bench)"
                exit 2
            }
        }
    }
    if {$corners ne {}} {
        if {[catch {ripple::main $corners $bench} failed]} {
            puts stderr $failed
            exit 1
        }
        exit [expr {$failed > 0}]
    }
    if {[catch {ripple::one $settle $cycles} message]} {
        puts stderr $message
        exit 1
    }
}
