source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join $root tcl spice.tcl]

namespace eval demo {
    variable root $::root
    variable folder [file join $::root build model-demo]
    variable vdd 1.8
    variable tref 10e-9
}

# RUN
# ngspice runs from the repository root, where the deck finds the model, the
# OSDI library and the logic. The shell's times gives its CPU time.
proc demo::run {} {
    variable root
    variable folder
    foreach needed {build/osdi/phemul.osdi build/cosim/phemul_ctrl_cosim.so} {
        if {![file isfile [file join $root $needed]]} {
            error "demo: no $needed (make model-demo builds it)"
        }
    }
    file mkdir $folder
    file delete [file join $folder tail.txt]
    set log [file join $folder demo.log]
    set status [catch {
        exec -ignorestderr sh -c "cd '$root' && ngspice -b model/demo.spice > '$log' 2>&1; status=\$?; times; exit \$status"
    } times]
    if {$status} {
        error "demo: ngspice failed ($times); see $log"
    }
    return [list [spice::read_file $log] $times]
}

proc demo::main {} {
    variable folder
    variable vdd
    variable tref
    lassign [run] text shell_times
    set cpu [model::cpu_seconds $shell_times]
    set log [file join $folder demo.log]

    if {[catch {model::demo_times $text} moments]} {
        error "demo: $moments; see $log"
    }
    if {[regexp $spice::fatal $text line]} {
        error "demo: ngspice reported \"[string trim $line]\"; see $log"
    }
    set table [measure::read_table [file join $folder tail.txt]]
    set figures [model::demo_figures $table [dict get $moments t_enable] [dict get $moments t_lock] $vdd $tref]

    puts [format "lock_time_us = %.3f" [dict get $figures lock_time_us]]
    puts "band = [dict get $figures band]"
    puts "trim = [dict get $figures trim]"
    puts [format "frequency_mhz = %.3f" [dict get $figures frequency_mhz]]
    puts "phase_errors_ps = [lmap error [dict get $figures phase_errors_ps] {format %.1f $error}]"
    puts [format "phase_error_mean_ps = %.1f" [dict get $figures phase_error_mean_ps]]
    puts [format "phase_error_worst_ps = %.1f" [dict get $figures phase_error_worst_ps]]
    puts [format "pfd_error_mean_ps = %.1f" [dict get $figures pfd_error_mean_ps]]
    puts [format "cpu_seconds = %.1f" $cpu]
}

if {[info script] eq $::argv0} {
    if {[catch demo::main message]} {
        puts stderr $message
        exit 1
    }
}
