source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join $root tcl spice.tcl]

namespace eval demo {
    variable root $::root
    variable deck [file join $::root model demo.spice]
    variable folder [file join $::root build model-demo]
    variable names {bias bias search search align align acquire acquire trim lock frozen "trim frozen"}
}

# RUN
# ngspice runs from the repository root, where the deck finds the model, the
# OSDI library and the logic. Its output is read line by line, so that each
# step of the logic is printed as the run reaches it, and the shell's times
# gives its CPU time.
proc demo::run {t_enable} {
    variable root
    variable folder
    variable names
    foreach needed {build/osdi/phemul.osdi build/cosim/phemul_ctrl_cosim.so} {
        if {![file isfile [file join $root $needed]]} {
            error "demo: no $needed (make model-demo builds it)"
        }
    }
    file mkdir $folder
    foreach old {tail.txt edges.txt samples.txt cycles.txt times.txt} {
        file delete [file join $folder $old]
    }
    set log [file join $folder demo.log]
    set times [file join $folder times.txt]

    set output [open $log w]
    set channel [open |[list sh -c "cd '$root' && stdbuf -oL ngspice -b model/demo.spice 2>&1; status=\$?; times > '$times'; exit \$status"] r]
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {[regexp {^\s*t_(\w+)\s*=\s*(\S+)\s*$} $line -> step moment] && [dict exists $names $step]
                && [string is double -strict $moment]} {
            puts [format "%-12s begins %.3f us after enable" [dict get $names $step] [expr {($moment - $t_enable) * 1e6}]]
            flush stdout
        }
    }
    close $output
    if {[catch {close $channel} message]} {
        error "demo: ngspice failed ($message); see $log"
    }
    return [list [spice::read_file $log] [spice::read_file $times]]
}

# CYCLE TABLE
# The moments of enable and of each step head the table as comment lines.
proc demo::write_cycles {path moments rows} {
    variable names
    set lines [list [format "# enable %.5f" [expr {[dict get $moments t_enable] * 1e6}]]]
    foreach {step name} $names {
        lappend lines [format "# %s %.5f" $step [expr {[dict get $moments t_$step] * 1e6}]]
    }
    lappend lines "time_us vctrl_v state band trim lock error_ps pfd_error_ps"
    foreach row $rows {
        lassign $row time vctrl state band trim lock error pfd_error
        set line [format "%.4f %.4f %d %d %d %d" [expr {$time * 1e6}] $vctrl $state $band $trim $lock]
        foreach value [list $error $pfd_error] {
            if {[string equal $value nan]} {
                append line " nan"
            } else {
                append line [format " %.2f" [expr {$value * 1e12}]]
            }
        }
        lappend lines $line
    }
    spice::write_file $path "[join $lines \n]\n"
}

proc demo::main {} {
    variable deck
    variable folder
    variable names
    set parameters [model::parameters $deck]
    foreach name {vdd tref tenable settle} {
        set $name [model::parameter $parameters $name]
    }
    lassign [run $tenable] text shell_times
    set cpu [model::cpu_seconds $shell_times]
    set log [file join $folder demo.log]

    if {[catch {model::demo_times $text} moments]} {
        error "demo: $moments; see $log"
    }
    if {[regexp $spice::fatal $text line]} {
        error "demo: ngspice reported \"[string trim $line]\"; see $log"
    }
    set t_enable [dict get $moments t_enable]
    set t_frozen [dict get $moments t_frozen]
    set after [expr {([dict get $moments t_end] - $t_frozen) / $tref}]
    if {$after < $settle - 0.01} {
        error [format "demo: the run ended %.1f reference cycles after the trim froze, needs %d; see %s" $after [expr {int($settle)}] $log]
    }

    # FIGURES
    set table [measure::read_table [file join $folder tail.txt]]
    set figures [model::demo_figures $table $t_enable [dict get $moments t_lock] $vdd $tref]
    set compares [model::demo_compares [measure::read_table [file join $folder edges.txt]] $vdd]
    set rows [model::demo_cycles [measure::read_table [file join $folder samples.txt]] $compares $vdd $tref]
    write_cycles [file join $folder cycles.txt] $moments $rows

    # SUMMARY
    puts ""
    puts [format "%-12s %9s %7s" step begins_us cycles]
    foreach {step name} $names {
        set begins [expr {[dict get $moments t_$step] - $t_enable}]
        puts [format "%-12s %9.3f %7.1f" $name [expr {$begins * 1e6}] [expr {$begins / $tref}]]
    }
    puts ""
    puts [format "lock_time_us = %.3f" [dict get $figures lock_time_us]]
    puts [format "trim_frozen_us = %.3f" [expr {($t_frozen - $t_enable) * 1e6}]]
    puts "band = [dict get $figures band]"
    puts "trim = [dict get $figures trim]"
    puts [format "frequency_mhz = %.3f" [dict get $figures frequency_mhz]]
    puts "phase_errors_ps = [lmap error [dict get $figures phase_errors_ps] {format %.1f $error}]"
    puts [format "phase_error_mean_ps = %.1f" [dict get $figures phase_error_mean_ps]]
    puts [format "phase_error_spread_ps = %.1f" [dict get $figures phase_error_spread_ps]]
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
