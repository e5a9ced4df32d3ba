source [file join [file dirname [file normalize [info script]]] .. tcl inject.tcl]

namespace eval inject_bench {
    variable deltas {-200 -100 0 600 1500 2500}   ;# ps, as in the deck
    variable counts {8 5}
    variable fasts {0 5}
    variable phases {0 {0 2 4 6} 5 {1 3 5 7}}   ;# ring phases in eighths, by how fast the ring is
    variable tail 1.5e-9                 ;# windows this close to the end of a run are left out
}

proc inject_bench::edges_of {table name level edge} {
    return [measure::crossings [measure::column $table time] [measure::column $table $name] $level $edge]
}

proc inject_bench::after_time {times limit} {
    set result {}
    foreach time $times {
        if {$time > $limit} {
            lappend result $time
        }
    }
    return $result
}

proc inject_bench::start_of {path table half} {
    set starts [edges_of $table start $half rise]
    if {[llength $starts] != 1} {
        error "$path: start rises [llength $starts] times, once expected"
    }
    return [lindex $starts 0]
}

# PRESET

proc inject_bench::preset {folder count} {
    set path [file join $folder preset_n$count.txt]
    if {![file isfile $path]} {
        error "no preset file $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^band ([0-7]) vctrl (\S+) period (\S+)$} $text -> band vctrl period]
            || ![string is double -strict $vctrl] || ![string is double -strict $period]} {
        error "$path: no preset: \"$text\""
    }
    return [list $band $vctrl $period]
}

# REFERENCE PLACEMENT

# Least margin of the windows after the aligned one, and the worst period error
# of every injected cycle.
proc inject_bench::delta_run {path vdd} {
    variable tail
    set table [measure::read_table $path]
    set half [expr {$vdd / 2.0}]
    set start [start_of $path $table $half]
    set end [lindex [measure::column $table time] end]

    set sel_rises {}
    foreach time [after_time [edges_of $table sel $half rise] $start] {
        if {$time < $end - $tail} {
            lappend sel_rises $time
        }
    }
    if {[llength $sel_rises] < 3} {
        error "$path: [llength $sel_rises] sel windows after start, at least 3 expected"
    }
    set sel_falls [edges_of $table sel $half fall]
    set ref_rises [edges_of $table ref $half rise]
    set fb_rises [edges_of $table fb $half rise]
    set fb_falls [edges_of $table fb $half fall]
    set windows [inject::window_margins [lrange $sel_rises 1 end] $sel_falls \
        [edges_of $table selb $half rise] [edges_of $table selb $half fall] \
        $ref_rises $fb_rises $fb_falls]

    set injected {}
    foreach sel_rise $sel_rises {
        lappend injected [inject::last_before $ref_rises [measure::first_between $sel_falls $sel_rise {}]]
    }
    set error [inject::period_error [edges_of $table mux $half rise] $injected]
    return [list [inject::least_margin $windows] $error]
}

# ALIGNED START

# Lead of the first selected edge over its reference, and 1 when the next
# selected edge is N fb rises later.
proc inject_bench::align_run {path count vdd} {
    set table [measure::read_table $path]
    set half [expr {$vdd / 2.0}]
    set start [start_of $path $table $half]
    set sel_rises [edges_of $table sel $half rise]
    set fb_rises [edges_of $table fb $half rise]
    set fb_falls [edges_of $table fb $half fall]
    set lead [inject::align_lead $start $sel_rises [edges_of $table sel $half fall] \
        [edges_of $table ref $half rise] $fb_rises $fb_falls]
    set spacing [inject::selected_spacing [lrange [after_time $sel_rises $start] 0 1] $fb_rises $fb_falls]
    return [list $lead [expr {$spacing eq $count}]]
}

proc inject_bench::main {folder vdd} {
    variable deltas
    variable counts
    variable fasts
    variable phases

    foreach count $counts {
        lassign [preset $folder $count] band vctrl period
        puts [format "inject: N = %d runs in band %d at vctrl %.3f V, period %.4f ns" \
            $count $band $vctrl [expr {$period * 1e9}]]
    }

    set least {}
    set worst_error 0.0
    foreach delta $deltas {
        lassign [delta_run [file join $folder inject_delta$delta.txt] $vdd] margin error
        puts [format "inject: delta %5d ps, least margin %.1f ps, period error %.1f ps" \
            $delta [expr {$margin * 1e12}] [expr {$error * 1e12}]]
        if {$least eq {} || $margin < $least} {
            set least $margin
        }
        set worst_error [expr {max($worst_error, $error)}]
    }

    set lead_least {}
    set lead_most {}
    set lost 0
    foreach count $counts {
        foreach fast $fasts {
            foreach phase [dict get $phases $fast] {
                set path [file join $folder inject_align_n${count}_fast${fast}_phase${phase}.txt]
                lassign [align_run $path $count $vdd] lead kept
                if {!$kept} {
                    incr lost
                    puts "inject: N = $count, ring $fast% fast, phase $phase: the next selected edge is not N fb rises later"
                }
                if {$lead_least eq {} || $lead < $lead_least} {
                    set lead_least $lead
                }
                if {$lead_most eq {} || $lead > $lead_most} {
                    set lead_most $lead
                }
            }
        }
    }

    puts [format "sel_margin_ps = %.1f" [expr {$least * 1e12}]]
    puts [format "period_error_ps = %.1f" [expr {$worst_error * 1e12}]]
    puts [format "align_margin_ps = %.1f" [expr {$lead_least * 1e12}]]
    puts [format "align_wait_ns = %.3f" [expr {$lead_most * 1e9}]]
    puts "align_count_errors = $lost"
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            puts stderr "inject: $name is not set"
            exit 1
        }
    }
    if {[catch {inject_bench::main $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)} message]} {
        puts stderr "inject: $message"
        exit 1
    }
}
