set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval loop_ratios {
    variable root $::root
    variable corners {ss ff}
    variable ratios {5 6 7}
    variable names {lock_error_ps start_error_ps dj_pp_ps agreement_pct logic_lock lock_compares locked}
    variable folder [file join $::root build loop-ratios]
}

# READING A CORNER'S RUN

# Figures of each ratio from the loop bench's output, which prints every
# figure of ratio N as name_nN = value.
proc loop_ratios::figures {text ratios} {
    variable names
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)_n([5-8]) = (\S+)$} [string trim $line] -> name n value]} {
            dict set found $n $name $value
        }
    }
    set result {}
    foreach n $ratios {
        foreach name $names {
            if {![dict exists $found $n $name]} {
                error "loop-ratios: the loop bench printed no ${name}_n$n"
            }
            set value [dict get $found $n $name]
            if {![regexp $measure::number_pattern $value]} {
                error "loop-ratios: ${name}_n$n is not a number: \"$value\""
            }
            dict set result $n $name $value
        }
    }
    return $result
}

# A run is locked when the phase error is within the bench's lock limit and
# the logic asserted lock at its end.
proc loop_ratios::locked {figures} {
    return [expr {[dict get $figures locked] == 1 && [dict get $figures logic_lock] == 1}]
}

# signoff's verdict on each row of the bench, as it printed it, less the list
# of every figure that follows a row without one.
proc loop_ratios::rows {text} {
    return [lmap line [lsearch -all -inline -regexp [split $text \n] {^row \S+,}] {
        regsub { \(only: .*$} $line {}
    }]
}

# GNU time's "%U %S %e" as CPU and wall seconds.
proc loop_ratios::times {text} {
    set fields [regexp -all -inline {\S+} [lindex [split [string trim $text] \n] end]]
    if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]] \
            || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 2]]} {
        error "loop-ratios: no CPU and wall time in \"$text\""
    }
    lassign $fields user system wall
    return [list [expr {$user + $system}] $wall]
}

# SUMMARY
# results holds for each corner either {figures F rows R times T} or
# {error MESSAGE}. Every ratio must have locked at every corner.

proc loop_ratios::summary {results ratios} {
    variable names
    set lines [list [format "%-6s %-3s %14s %15s %9s %14s %11s %14s %7s" corner N {*}$names]]
    set passed 1
    dict for {corner result} $results {
        if {[dict exists $result error]} {
            lappend lines [format "%-6s no figures: %s" $corner [dict get $result error]]
            set passed 0
            continue
        }
        foreach n $ratios {
            set figures [dict get $result figures $n]
            lappend lines [format "%-6s %-3s %14s %15s %9s %14s %11s %14s %7s" $corner $n \
                {*}[lmap name $names {dict get $figures $name}]]
            if {![locked $figures]} {
                set passed 0
            }
        }
    }
    dict for {corner result} $results {
        if {[dict exists $result times]} {
            lassign [dict get $result times] cpu wall
            lappend lines [format "%s: %.1f CPU-minutes, %.1f minutes wall" $corner [expr {$cpu / 60.0}] [expr {$wall / 60.0}]]
        }
        if {[dict exists $result rows]} {
            foreach row [dict get $result rows] {
                lappend lines "$corner: $row"
            }
        }
    }
    lappend lines [expr {$passed ? "loop-ratios: every run locked" : "loop-ratios: NOT every run locked"}]
    return [list $passed [join $lines \n]]
}

# MAIN
# signoff sim exits non-zero on every corner here, since the power row reads
# N = 8 alone and gets no figure. A corner is therefore judged from the
# bench's own per-ratio figures, and signoff's rows are passed on as printed.

proc loop_ratios::run_corner {corner} {
    variable root
    variable ratios
    variable folder
    set out [file join $folder $corner]
    set log [file join $folder $corner.log]
    set timing [file join $folder $corner.time]
    file delete -force $out $timing
    puts [format "loop-ratios: %s, N = %s, started at %s UTC, log build/loop-ratios/%s.log" $corner \
        [join $ratios ", "] [clock format [clock seconds] -format %H:%M:%S -gmt 1] $corner]
    flush stdout
    set ::env(PHEMUL_LOOP_RATIOS) $ratios
    catch {exec /usr/bin/time -f "%U %S %e" -o $timing \
        signoff sim [file join $root signoff phemul.toml] loop --corner $corner --out $out >& $log}
    unset ::env(PHEMUL_LOOP_RATIOS)

    set bench_log [file join $out spec loop $corner command.log]
    if {![file isfile $bench_log]} {
        error "no bench output $bench_log, see $log"
    }
    set result [dict create figures [figures [read_file $bench_log] $ratios] \
        rows [rows [read_file $log]]]
    if {[file isfile $timing]} {
        dict set result times [times [read_file $timing]]
    }
    return $result
}

proc loop_ratios::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc loop_ratios::main {} {
    variable corners
    variable ratios
    variable folder
    if {![file executable /usr/bin/time]} {
        error "loop-ratios: no /usr/bin/time (GNU time) to time the runs"
    }
    file mkdir $folder
    set results {}
    foreach corner $corners {
        if {[catch {run_corner $corner} result]} {
            set result [dict create error $result]
        }
        dict set results $corner $result
    }
    lassign [summary $results $ratios] passed text
    puts $text
    return $passed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch loop_ratios::main passed]} {
        puts stderr $passed
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
