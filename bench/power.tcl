set power_script [file normalize [info script]]
source [file join [file dirname $power_script] mdll.tcl]

namespace eval power {
    variable root $::root
    variable n 8
    variable cycles 20                  ;# reference cycles of the closed loop after start
    variable average_cycles 10          ;# whole reference cycles at the end that are averaged
    variable levels {spice/delay_line.spice spice/mdll_core.spice}
    variable level_instances {xline}    ;# the delay line inside the core, whose leaves are split too
    # the plan's budgets in mW: label, blocks, budget
    variable budget_groups {
        "ring, banks, dlbias and mux" {ring mux} 1.5
        "clkbuf into 100 fF" {clkbuf} 0.8
        "counter, switch and retiming" {counter} 1.5
        "refrx, pfd, pump and bias" {refrx pfd pump bias} 0.5
    }
    # block -> instances whose vdd pin it holds, as paths below the core
    variable blocks {
        ring {xline.xstage1 xline.xstage2 xline.xstage3 xline.xbias}
        mux {xline.xmux}
        counter {xswitch}
        clkbuf {xbuf}
        refrx {xrefrx}
        pfd {xpfd}
        pump {xpump}
        bias {xbias}
    }
}

# SPLIT SUPPLIES
# A copy of a level netlist in which every instance's vdd pin goes through a
# 0 V source of its own, named vsupply_INSTANCE. Returns the text and the
# instances. The counter's own supply is count_vdd from its switch, so its
# current is the switch's.

proc power::split_supplies {text} {
    set lines [spice::joined_lines $text]

    set output {}
    set instances {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first] && "vdd" in [lrange $words 1 end-1]} {
            set nodes [lmap word [lrange $words 1 end-1] {expr {$word eq "vdd" ? "vdd_$first" : $word}}]
            set line [join [list $first {*}$nodes [lindex $words end]] " "]
            lappend output "vsupply_$first vdd vdd_$first 0"
            lappend instances $first
        }
        lappend output $line
    }
    if {[llength $instances] == 0} {
        error "power::split_supplies: no instance has a vdd pin"
    }
    return [list [join $output \n] $instances]
}

# The current vector of an instance's source, for an instance path below the core.
proc power::current_vector {path} {
    set parts [split $path .]
    return "i(v.[join [list xcore {*}[lrange $parts 0 end-1] vsupply_[lindex $parts end]] .])"
}

# The loop deck as loop::write_deck wrote it, with the levels replaced by
# their split copies and the block currents added to what is saved and
# written. Each line that is changed must be there exactly once.
proc power::probe_deck {deck copies vectors} {
    set counts {}
    set output {}
    foreach line [split [string trimright [spice::read_file $deck] \n] \n] {
        if {[regexp {^\.include (\S+)$} $line -> path] && [dict exists $copies $path]} {
            set line ".include [dict get $copies $path]"
            dict incr counts $path
        } elseif {[string match "save v(xcore.ref) *" $line] || [string match "wrdata loop.txt *" $line]} {
            append line " [join $vectors { }]"
            dict incr counts [lindex $line 0]
        }
        lappend output $line
    }
    foreach name [list {*}[dict keys $copies] save wrdata] {
        if {![dict exists $counts $name] || [dict get $counts $name] != 1} {
            error "power::probe_deck: $deck has [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}] lines for $name, expected one"
        }
    }
    spice::write_file $deck [join $output \n]\n
}

# AVERAGES OVER REFERENCE CYCLES
# The mean of each column over each of the last count whole cycles between
# the reference rises refs, and the mean over those cycles. Returns
# {column {mean M cycles {m1 m2 ...}} ...} and fails on a missing column or
# fewer rises than count + 1.

proc power::cycle_means {table columns refs count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "power::cycle_means: cycle count \"$count\" is not a positive integer"
    }
    set refs [measure::numbers power::cycle_means "reference rises" $refs]
    measure::increasing power::cycle_means "reference rises" $refs
    if {[llength $refs] < $count + 1} {
        error "power::cycle_means: [llength $refs] reference rises, $count whole cycles need [expr {$count + 1}]"
    }
    set times [measure::column $table time]
    set edges [lrange $refs end-$count end]
    set result {}
    foreach name $columns {
        set values [measure::column $table $name]
        set means {}
        foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
            lappend means [measure::mean_between $times $values $start $stop]
        }
        dict set result $name [dict create mean [expr {[tcl::mathop::+ {*}$means] / $count}] cycles $means]
    }
    return $result
}

# ONE RUN
# The loop bench's band search, lock voltage and trim, then the whole
# transistor loop with the logic, started at the lock voltage as the ripple
# run is, on the split netlists.

proc power::stage {name} {
    variable started
    if {![info exists started]} {
        set started [clock milliseconds]
    }
    puts stderr [format "power %s: %s (at %.0f s)" [mdll::setting CORNER] $name \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc power::one {} {
    variable root
    variable n
    variable cycles
    variable average_cycles
    variable levels
    variable level_instances
    variable blocks
    variable budget_groups
    set tref $mdll::tref
    set folder [mdll::setting DIR]
    set vdd [measure::to_double power SIGNOFF_VDD [mdll::setting VDD]]

    stage "band search"
    lassign [mdll::band_search $folder $n] band vpre_period vpre
    stage "lock voltage of band $band"
    lassign [mdll::preset $folder $n $band $vpre_period $vpre] vfast vcurve curve_voltages periods
    set step [expr {$tref / $n / $mdll::loop_steps}]
    set ring [dict merge [mdll::ratio_params $n] [mdll::band_params $band] [list vdd $vdd tstep $step]]
    set period [lindex [loop::ring_periods [file join $folder lock] {} $ring [list $vcurve] [mdll::setup]] 0]
    set scale [expr {$period * $n / $tref}]
    set vlock [loop::preset_voltage $curve_voltages [lmap value $periods {expr {$value * $scale}}] $n $tref 0]

    stage [format "trim at vlock %.3f V" $vlock]
    set measured [mdll::offsets_at $vlock]
    set trim [mdll::trim_code [dict map {code zero} [dict get $measured zeros] {expr {$zero - [dict get $measured early]}}]]

    # split copies of the levels
    set run [file join $folder loop]
    file mkdir $run
    set copies {}
    set split {}
    foreach level $levels {
        lassign [split_supplies [spice::read_file [file join $root $level]]] text instances
        set copy [file join $run [file tail $level]]
        spice::write_file $copy $text\n
        dict set copies [file join $root $level] $copy
        lappend split {*}$instances
    }
    set vectors {}
    set named $level_instances
    dict for {block paths} $blocks {
        foreach path $paths {
            if {[lindex [split $path .] end] ni $split} {
                error "power: block $block names $path, which has no split supply"
            }
            lappend vectors [current_vector $path]
            lappend named [lindex [split $path .] end]
        }
    }
    foreach instance $split {
        if {$instance ni $named} {
            error "power: $instance has a supply of its own but belongs to no block"
        }
    }

    stage [format "closed loop with the logic, %d cycles, trim %d, vctrl from %.3f V" $cycles $trim $vlock]
    set params [dict merge [mdll::ratio_params $n] [mdll::band_params $band] [mdll::trim_params $trim] \
        [list vdd $vdd vstart [format %.5f $vlock] tstep $step tcycles $cycles]]
    set setup [dict merge [mdll::setup] [list logic [list n $n band $band trim $trim]]]
    loop::write_deck $run {} $params $setup
    probe_deck [file join $run loop.spice] $copies $vectors
    set table [loop::simulate $run]

    stage "power by block"
    set times [measure::column $table time]
    set edges [loop::edges $table $vdd]
    set pump [dict get $edges pump]
    if {[llength $pump] != 1} {
        error "power: pump_en rises [llength $pump] times, expected once"
    }
    set figures [loop::summarise $edges $mdll::tbegin [lindex $pump 0] [lindex $times end] $tref]
    set figures [dict merge $figures [loop::logic_figures $table $edges $mdll::tbegin $vdd]]
    set means [cycle_means $table [list i(vdd) {*}$vectors] [dict get $edges ref] $average_cycles]
    set loop_window [measure::mean_between $times [measure::column $table i(vdd)] \
        [expr {[lindex $times end] - 10 * $tref}] [lindex $times end]]
    stage "done"

    puts "band = $band"
    puts [format "vlock = %.4f" $vlock]
    puts "trim = $trim"
    foreach name {lock_error_ps offset_ps dj_pp_ps clk_mhz logic_lock} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
    set sum 0.0
    set powers {}
    dict for {block paths} $blocks {
        set current 0.0
        foreach path $paths {
            set current [expr {$current + [dict get $means [current_vector $path] mean]}]
        }
        set sum [expr {$sum + $current}]
        dict set powers $block [expr {$vdd * $current * 1e3}]
        puts [format "%s_mw = %.4f" $block [dict get $powers $block]]
    }
    set total [expr {-$vdd * [dict get $means i(vdd) mean] * 1e3}]
    set core [expr {$vdd * $sum * 1e3}]
    set window [expr {-$vdd * $loop_window * 1e3}]
    set spread [lmap value [dict get $means i(vdd) cycles] {expr {-$vdd * $value * 1e3}}]
    puts [format "core_mw = %.4f" $core]
    puts [format "outside_core_mw = %.4f" [expr {$total - $core}]]
    puts [format "total_mw = %.4f" $total]
    puts [format "loop_window_mw = %.4f" $window]
    puts [format "total_cycle_range_mw = %.4f %.4f" [tcl::mathfunc::min {*}$spread] [tcl::mathfunc::max {*}$spread]]

    puts ""
    puts [format "Power by block, N = %d, band %d, trim %d, mean of the last %d reference cycles of %d" \
        $n $band $trim $average_cycles $cycles]
    puts [format "%-34s %8s %7s %8s" block mW share budget]
    dict for {block power} $powers {
        puts [format "%-34s %8.3f %6.1f%%" $block $power [expr {100.0 * $power / $total}]]
    }
    puts [format "%-34s %8.3f %6.1f%%" "core, sum of the blocks" $core [expr {100.0 * $core / $total}]]
    puts [format "%-34s %8.3f %6.1f%%" "outside the core (logic's drivers)" [expr {$total - $core}] \
        [expr {100.0 * ($total - $core) / $total}]]
    puts [format "%-34s %8.3f %6.1f%%" "supply" $total 100.0]
    puts [format "%-34s %8.3f" "supply, last 10 reference periods" $window]
    foreach {label members budget} $budget_groups {
        set power [tcl::mathop::+ {*}[lmap block $members {dict get $powers $block}]]
        puts [format "%-34s %8.3f %7s %8.1f" $label $power {} $budget]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq $power_script} {
    if {[catch power::one message]} {
        puts stderr $message
        exit 1
    }
}
