source [file join [file dirname [file normalize [info script]]] .. tcl inject.tcl]

namespace eval standby {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable count 8
    variable settle_cycles 2            ;# reference cycles after the stop before the power window
}

proc standby::fail {caller message} {
    return -code error -level 2 "standby::$caller: $message"
}

# LOGIC TIMING

# Value of an 8-bit localparam of the sequencer, so that the bench's
# sequence can be held to the logic's.
proc standby::localparam {name {path {}}} {
    variable root
    if {$path eq {}} {
        set path [file join $root rtl phemul_sequencer.sv]
    }
    if {![file isfile $path]} {
        fail localparam "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set matches [regexp -all -inline -line "^\\s*localparam\\s+logic\\s*\\\[\[^\\\]\]*\\\]\\s+$name\\s*=\\s*(\[0-9\]+)'d(\[0-9\]+)\\s*;" $text]
    if {[llength $matches] != 3} {
        fail localparam "[expr {[llength $matches] / 3}] localparams named $name in $path, needs one"
    }
    return [scan [lindex $matches 2] %d]
}

# Cycles from the ring's release to start in the logic, in a refresh and at
# the exit from standby.
proc standby::wake_cycles {{path {}}} {
    set refresh [expr {[localparam REFRESH_START $path] - [localparam RING_WAKE $path]}]
    set exit [expr {[localparam ALIGN_START $path] - [localparam ALIGN_LOW $path]}]
    foreach name {refresh exit} {
        if {[set $name] < 1} {
            fail wake_cycles "the ring is released [set $name] cycles before start at the $name"
        }
    }
    return [list $refresh $exit]
}

# SEQUENCE

# Edges of the bench's sequence: the first stop rise, and each stop fall after
# it with the first start rise that follows, and the reference period.
proc standby::sequence {stop_rises stop_falls start_rises ref_rises} {
    foreach name {stop_rises stop_falls start_rises ref_rises} {
        set $name [measure::numbers sequence $name [set $name]]
    }
    if {[llength $ref_rises] < 3} {
        fail sequence "[llength $ref_rises] reference rises, needs 3"
    }
    set period [expr {1.0 / [measure::frequency $ref_rises]}]
    set stopped [lindex $stop_rises 0]
    if {$stopped eq {}} {
        fail sequence "stop never rises"
    }
    set releases {}
    foreach released $stop_falls {
        if {$released <= $stopped} continue
        set started [measure::first_between $start_rises $released {}]
        if {$started eq {}} {
            fail sequence "start never rises after the release at $released"
        }
        lappend releases [list $released $started]
    }
    if {[llength $releases] == 0} {
        fail sequence "stop never falls after it rose at $stopped"
    }
    return [dict create period $period stopped $stopped releases $releases]
}

# Whole reference cycles between two times, or an error when they are not.
proc standby::whole_cycles {caller from to period} {
    set cycles [expr {($to - $from) / $period}]
    set whole [expr {round($cycles)}]
    if {abs($cycles - $whole) > 0.01} {
        fail $caller [format "%.3f reference cycles from %.4g to %.4g s, not a whole number" $cycles $from $to]
    }
    return $whole
}

# POWER

# Mean supply power over [start, stop], in watts.
proc standby::power {times currents vdd start stop} {
    set vdd [measure::to_double power vdd $vdd]
    if {!($vdd > 0)} {
        fail power "supply $vdd is not positive"
    }
    return [expr {$vdd * [measure::mean_between $times $currents $start $stop]}]
}

# The power window runs from settle_cycles after the stop to the release, so
# it holds whole reference cycles with the ring stopped.
proc standby::window {sequence} {
    variable settle_cycles
    dict with sequence {}
    set released [lindex $releases 0 0]
    set from [expr {$stopped + $settle_cycles * $period}]
    if {!($released > $from + 0.5 * $period)} {
        fail window "the ring is released at $released, before the window from $from holds a cycle"
    }
    whole_cycles window $from $released $period
    return [list $from $released]
}

# RUN

proc standby::edges_of {table name level edge} {
    return [measure::crossings [measure::column $table time] [measure::column $table $name] $level $edge]
}

proc standby::preset {path} {
    if {![file isfile $path]} {
        fail preset "no preset file $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^band ([0-7]) vctrl (\S+) period (\S+)$} $text -> band vctrl period]
            || ![string is double -strict $vctrl] || ![string is double -strict $period] || !($period > 0)} {
        fail preset "$path holds no preset: \"$text\""
    }
    return [list $band $vctrl $period]
}

# Lead of the first selected edge over its reference after a start, and 1
# when the next selected edge is not N fb rises later.
proc standby::aligned {started sel_rises sel_falls ref_rises fb_rises fb_falls} {
    variable count
    set lead [inject::align_lead $started $sel_rises $sel_falls $ref_rises $fb_rises $fb_falls]
    set after_start {}
    foreach rise $sel_rises {
        if {$rise > $started && [llength $after_start] < 2} {
            lappend after_start $rise
        }
    }
    set spacing [inject::selected_spacing $after_start $fb_rises $fb_falls]
    return [list $lead [expr {$spacing ne $count}]]
}

proc standby::figures {folder vdd {sequencer {}}} {
    set vdd [measure::to_double figures vdd $vdd]
    lassign [preset [file join $folder standby_preset.txt]] band vctrl free_period
    set table [measure::read_table [file join $folder standby.txt]]
    set times [measure::column $table time]
    set half [expr {$vdd / 2.0}]

    set sequence [sequence [edges_of $table stop $half rise] [edges_of $table stop $half fall] \
        [edges_of $table start $half rise] [edges_of $table ref $half rise]]
    dict with sequence {}
    if {[llength $releases] != 2} {
        fail figures "[llength $releases] releases of the ring, expected a refresh and an exit"
    }
    foreach pair $releases expected [wake_cycles $sequencer] name {refresh exit} {
        set wake [whole_cycles figures {*}$pair $period]
        if {$wake != $expected} {
            fail figures "the bench releases the ring $wake cycles before start at the $name, the logic $expected"
        }
    }
    lassign [lindex $releases 0] released started

    lassign [window $sequence] from to
    set power [power $times [measure::column $table current] $vdd $from $to]
    set fb_rises [edges_of $table fb $half rise]
    set fb_falls [edges_of $table fb $half fall]
    set stopped_rises [inject::count_between $fb_rises $from $to]

    # counter outputs while its supply is open
    set output_rises 0
    foreach name {sel gate tc} {
        incr output_rises [inject::count_between [edges_of $table $name $half rise] $from $to]
    }

    set restart [measure::first_between $fb_rises $released {}]
    if {$restart eq {}} {
        fail figures "the ring does not restart after the release at $released"
    }
    set before {}
    foreach rise $fb_rises {
        if {$rise < $started} {
            set before [lrange [lappend before $rise] end-1 end]
        }
    }
    if {[llength $before] != 2 || [lindex $before 0] < $restart} {
        fail figures "fewer than two fb rises between the restart and start"
    }
    set wake_error [expr {100.0 * (([lindex $before 1] - [lindex $before 0]) / $free_period - 1)}]

    set sel_rises [edges_of $table sel $half rise]
    set sel_falls [edges_of $table sel $half fall]
    set ref_rises [edges_of $table ref $half rise]
    set leads {}
    set count_errors 0
    foreach pair $releases {
        lassign [aligned [lindex $pair 1] $sel_rises $sel_falls $ref_rises $fb_rises $fb_falls] lead wrong
        lappend leads $lead
        incr count_errors $wrong
    }

    # vctrl over the last cycle before the stop and the last before start,
    # both with the ring running and the pump off
    set control [measure::column $table control]
    set drift [expr {[measure::mean_between $times $control [expr {$started - $period}] $started]
                     - [measure::mean_between $times $control [expr {$stopped - $period}] $stopped]}]

    return [dict create band $band vctrl $vctrl power $power stopped_rises $stopped_rises output_rises $output_rises \
        restart [expr {$restart - $released}] wake_error $wake_error leads $leads \
        lead [tcl::mathfunc::min {*}$leads] count_errors $count_errors window [list $from $to] drift $drift]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            puts stderr "standby: $name is not set"
            exit 1
        }
    }
    if {[catch {standby::figures $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)} result]} {
        puts stderr "standby: $result"
        exit 1
    }
    dict with result {}
    puts [format "standby: band %d, vctrl %.4f V, power window %.1f to %.1f ns" $band $vctrl \
        [expr {[lindex $window 0] * 1e9}] [expr {[lindex $window 1] * 1e9}]]
    puts [format "standby_power_mw = %.4f" [expr {$power * 1e3}]]
    puts "standby_fb_rises = $stopped_rises"
    puts "standby_output_rises = $output_rises"
    puts [format "vctrl_drift_mv = %.3f" [expr {$drift * 1e3}]]
    puts [format "restart_ns = %.3f" [expr {$restart * 1e9}]]
    puts [format "wake_period_error_pct = %.3f" $wake_error]
    puts [format "refresh_lead_ps = %.1f" [expr {[lindex $leads 0] * 1e12}]]
    puts [format "exit_lead_ps = %.1f" [expr {[lindex $leads 1] * 1e12}]]
    puts [format "align_lead_ps = %.1f" [expr {$lead * 1e12}]]
    puts "align_count_errors = $count_errors"
}
