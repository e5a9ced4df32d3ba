set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval loop {
    variable root $::root
    variable cells {refrx injmux dstage dlbias etspc_counter pfd cpump lpf bias clkbuf}
    variable kit_lib {sky130A/libs.tech/combined/sky130.lib.spice}
    variable lock_limit_ps 20.0
    variable ring_run 16e-9         ;# length of a free-running ring run
    variable ring_skip 6e-9         ;# rises before this are dropped
}

# FIGURES

# Compared cycles are those whose gate opens after the pump is enabled. Their
# phase error is taken at the mux output, where it acts on the output clock:
# the ring's own edge, carried through the mux's fb path, against the injected
# edge. The same compare at the PFD pins differs from it by the PFD's and the
# mux's path skews and is kept as pfd_offset_ps. The first compared cycle sets
# start_error_ps, given as a magnitude because a fast ring gives a negative
# error. The compare between start and the pump is the aligning one, whose
# wait at the mux sets align_error_ps.
proc loop::summarise {edges t_start pump_on t_end tref} {
    variable lock_limit_ps
    foreach name {gate ref fb mux clk} {
        if {![dict exists $edges $name]} {
            error "loop::summarise: no $name edges"
        }
        set $name [dict get $edges $name]
    }
    set gates {}
    set aligning {}
    foreach time $gate {
        if {$time > $pump_on} {
            lappend gates $time
        } elseif {$time > $t_start} {
            lappend aligning $time
        }
    }
    if {[llength $gates] == 0} {
        error "loop::summarise: no gate opens after the pump is enabled at $pump_on"
    }
    if {[llength $aligning] == 0} {
        error "loop::summarise: no gate opens between start at $t_start and the pump at $pump_on"
    }
    set align [lindex [measure::compared_errors [lrange $aligning 0 0] $ref $fb] 0]
    set errors [measure::injection_errors $gates $ref $fb $mux]
    if {[llength $errors] < 10} {
        error "loop::summarise: [llength $errors] compared cycles, needs at least 10"
    }
    set at_pfd [lrange [measure::compared_errors $gates $ref $fb] end-9 end]

    set last [lrange $errors end-9 end]
    set lock 0.0
    foreach value $last {
        set lock [expr {max($lock, abs($value))}]
    }
    set sorted [lsort -real $last]

    set window_start [expr {$t_end - 10 * $tref}]
    set late {}
    foreach time $clk {
        if {$time >= $window_start && $time <= $t_end} {
            lappend late $time
        }
    }
    set spread [measure::period_spread $late]
    set clock_frequency [measure::frequency $late]

    return [dict create \
        errors_ps [lmap value $errors {expr {$value * 1e12}}] \
        lock_error_ps [expr {$lock * 1e12}] \
        offset_ps [expr {[tcl::mathop::+ {*}$last] / 10.0 * 1e12}] \
        pfd_offset_ps [expr {[tcl::mathop::+ {*}$at_pfd] / [llength $at_pfd] * 1e12}] \
        wander_ps [expr {([lindex $sorted end] - [lindex $sorted 0]) * 1e12}] \
        start_error_ps [expr {abs([lindex $errors 0]) * 1e12}] \
        start_sign [expr {[lindex $errors 0] < 0 ? -1 : 1}] \
        align_error_ps [expr {$align * 1e12}] \
        dj_pp_ps [expr {$spread * 1e12}] \
        clk_mhz [expr {$clock_frequency / 1e6}] \
        locked [expr {$lock * 1e12 <= $lock_limit_ps}]]
}

# Time after t = 0 from which every fb period before start stays within
# tolerance of the last one.
proc loop::ring_settle {fb_rises t_start tolerance} {
    set before {}
    foreach time $fb_rises {
        if {$time < $t_start} {
            lappend before $time
        }
    }
    set lengths [measure::periods $before]
    if {[llength $lengths] < 4} {
        error "loop::ring_settle: [llength $lengths] ring periods before start, needs at least 4"
    }
    set final [lindex $lengths end]
    set settle [lindex $before 0]
    set index 0
    foreach length $lengths {
        if {abs($length - $final) > $tolerance} {
            set settle [lindex $before [expr {$index + 1}]]
        }
        incr index
    }
    return $settle
}

# DECKS

# Writes model/loop.spice into folder with its includes made absolute. With a
# setup that names a header and a netlist (the sign-off bench's), the models
# and every cell come from those two files. Otherwise every cell named in
# transistors comes from its schematic netlist, the rest from model/cells, and
# the kit's models of the setup's corner are added when a cell is a transistor
# one.
proc loop::write_deck {folder transistors params {setup {}}} {
    variable root
    variable cells
    variable kit_lib
    set setup [dict merge {corner tt temperature 27} $setup]
    set signoff [dict exists $setup header]
    if {$signoff} {
        # The deck's own vdd would override the header's, so the corner's must be given.
        if {![dict exists $params vdd]} {
            error "loop::write_deck: a sign-off deck needs the corner's vdd among its parameters"
        }
        set transistors $cells
        foreach name {header netlist} {
            if {![dict exists $setup $name] || ![file isfile [dict get $setup $name]]} {
                error "loop::write_deck: no $name file"
            }
        }
    }
    foreach cell $transistors {
        if {$cell ni $cells} {
            error "loop::write_deck: unknown cell $cell"
        }
        set netlist [file join $root build xschem $cell.spice]
        if {!$signoff && ![file isfile $netlist]} {
            error "loop::write_deck: no netlist $netlist (make build/xschem/$cell.spice)"
        }
    }

    set channel [open [file join $root model loop.spice] r]
    set lines [split [read $channel] \n]
    close $channel

    set output [list [lindex $lines 0]]
    if {$signoff} {
        lappend output ".include [dict get $setup header]" ".include [dict get $setup netlist]"
    } else {
        if {[llength $transistors] > 0} {
            set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
            lappend output ".lib [file join $pdk $kit_lib] [dict get $setup corner]"
        }
        lappend output ".temp [dict get $setup temperature]"
    }
    set seen {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set cell [file rootname [file tail $path]]
            if {[string match model/cells/* $path] && $cell in $transistors} {
                if {$signoff} continue
                set path [file join build xschem $cell.spice]
            }
            set line ".include [file join $root $path]"
        } elseif {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $params $name]} {
            set line ".param $name=[dict get $params $name]"
            lappend seen $name
        }
        lappend output $line
    }
    foreach name [dict keys $params] {
        if {$name ni $seen} {
            error "loop::write_deck: the deck has no parameter $name"
        }
    }

    file mkdir $folder
    set channel [open [file join $folder loop.spice] w]
    puts $channel [join $output \n]
    close $channel
    if {!$signoff} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $channel
    }
}

proc loop::simulate {folder} {
    set log [file join $folder ngspice.log]
    set output [file join $folder loop.txt]
    file delete -force $output
    set status [catch {
        exec sh -c "cd '$folder' && exec ngspice -b loop.spice" > $log 2>@1
    } message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || [regexp -nocase {aborted|timestep too small|no such vector|error:} $text]} {
        error "loop::simulate: ngspice failed in $folder (see ngspice.log)"
    }
    return [measure::read_table $output]
}

# Rising crossings at half the supply.
proc loop::edges {table vdd} {
    set times [measure::column $table time]
    set level [expr {$vdd / 2.0}]
    set result {}
    foreach {key name} {ref v(xcore.ref) fb v(xcore.fb) gate v(xcore.gate) pump v(pump_en) mux v(xcore.mux) clk v(clk_out)} {
        dict set result $key [measure::crossings $times [measure::column $table $name] $level rise]
    }
    return $result
}

# RUN

# Runs the loop deck and returns its figures. params overrides .param lines
# of the deck, and vdd, tref and tbegin must match what the deck uses. Power
# is the supply's mean over the last ten reference cycles.
proc loop::run {folder transistors params {setup {}}} {
    set defaults {vdd 1.8 tref 10e-9 tbegin 21.5e-9 tcycles 40}
    set settings [dict merge $defaults $params]
    write_deck $folder $transistors $params $setup
    set table [simulate $folder]
    set times [measure::column $table time]
    set t_end [lindex $times end]
    set tref [dict get $settings tref]
    set vdd [dict get $settings vdd]
    set edges [edges $table $vdd]
    set pump [dict get $edges pump]
    if {[llength $pump] != 1} {
        error "loop::run: pump_en rises [llength $pump] times, expected once"
    }
    set figures [summarise $edges [dict get $settings tbegin] [lindex $pump 0] $t_end $tref]
    dict set figures ring_settle_ns [expr {1e9 * [ring_settle [dict get $edges fb] \
        [dict get $settings tbegin] 5e-12]}]
    dict set figures vctrl_end [lindex [measure::column $table v(vctrl)] end]
    set supply [measure::mean_between $times [measure::column $table i(vdd)] [expr {$t_end - 10 * $tref}] $t_end]
    dict set figures power_mw [expr {-$vdd * $supply * 1e3}]
    return $figures
}

# Free-running ring period at each vctrl, start held low.
proc loop::ring_periods {folder transistors params voltages {setup {}}} {
    variable ring_run
    variable ring_skip
    set result {}
    set index 0
    foreach voltage $voltages {
        set run [file join $folder [format "ring%02d" $index]]
        set settings [dict merge $params [list vstart $voltage tbegin $ring_run tcycles 0]]
        write_deck $run $transistors $settings $setup
        set table [simulate $run]
        set times [measure::column $table time]
        set rises [measure::crossings $times [measure::column $table v(xcore.fb)] \
            [expr {[dict get [dict merge {vdd 1.8} $params] vdd] / 2.0}] rise]
        set late {}
        foreach time $rises {
            if {$time > $ring_skip} {
                lappend late $time
            }
        }
        lappend result [expr {1.0 / [measure::frequency $late]}]
        incr index
    }
    return $result
}

# vctrl at which N ring periods fall short of the reference period by fast.
proc loop::preset_voltage {voltages periods n tref fast} {
    set gaps {}
    foreach period $periods {
        lappend gaps [expr {$n * $period - ($tref - $fast)}]
    }
    return [measure::zero_crossing $voltages $gaps]
}

proc loop::print {figures} {
    puts [format "errors_ps = %s" [join [lmap value [dict get $figures errors_ps] {format %.1f $value}] " "]]
    foreach name {lock_error_ps offset_ps pfd_offset_ps wander_ps start_error_ps start_sign align_error_ps dj_pp_ps clk_mhz power_mw ring_settle_ns vctrl_end locked} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file join $root build loop]
    set params {}
    foreach {name value} $argv {
        dict set params [string trimleft $name -] $value
    }
    if {[catch {loop::print [loop::run $folder {} $params]} message]} {
        puts stderr $message
        exit 1
    }
}
