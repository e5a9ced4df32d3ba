set tuning_script [file normalize [info script]]
source [file join [file dirname $tuning_script] delay_line.tcl]

namespace eval tuning {
    variable root $::root
    variable voltages {0.5 0.6 0.75 0.9 1.05 1.2 1.3}
    variable config bench/datasheet.toml
    variable bench tuning
    variable corners {tt ss ff}
    variable at_once 2
    variable folder [file join $::root build tuning-curves]
}

# POINTS OF ONE CORNER
# Each band starts at the top of the window, as the delay_line bench's grid
# does, and keeps that period for its other points. The window's two ends
# therefore run with the bench's own step and length. Below the window the
# ring slows faster than over it, so those runs are made longer.

proc tuning::length_scale {volts} {
    lassign $delay_line::window bottom top
    if {$volts >= $top} {
        return 1.0
    }
    if {$volts >= $bottom} {
        return 1.9
    }
    return 3.0
}

proc tuning::point_file {band volts} {
    return [format "b%d_v%s.txt" $band [string map {. p} [format %.2f $volts]]]
}

proc tuning::points {voltages vdd temperature} {
    set top [lindex $delay_line::window 1]
    if {$top ni $voltages} {
        error "tuning: the voltages \"$voltages\" leave out the window's top, $top V"
    }
    set result {}
    foreach band $delay_line::bands {
        set first 1
        foreach volts [concat $top [lsearch -all -inline -not -exact -real $voltages $top]] {
            set point [dict create file [point_file $band $volts] band $band vctrl $volts \
                supply $vdd temp $temperature step_from {$top} step_scale 1]
            if {$first} {
                dict set point length_scale 1.3
                dict set point keep top
                set first 0
            } else {
                dict set point length_scale [length_scale $volts]
            }
            lappend result $point
        }
    }
    return $result
}

# KVCO
# Slope of a tuning curve at volts, from the parabola through the three
# points nearest to it. voltages need not be sorted.
proc tuning::slope_at {voltages frequencies volts} {
    set voltages [measure::numbers tuning::slope_at voltages $voltages]
    set frequencies [measure::numbers tuning::slope_at frequencies $frequencies]
    measure::same_length tuning::slope_at voltages $voltages frequencies $frequencies
    measure::at_least tuning::slope_at voltages $voltages 3
    set volts [measure::to_double tuning::slope_at volts $volts]
    set pairs [lsort -real -index 0 [lmap v $voltages f $frequencies {list $v $f}]]
    set sorted [lmap pair $pairs {lindex $pair 0}]
    measure::increasing tuning::slope_at voltages $sorted
    if {$volts < [lindex $sorted 0] || $volts > [lindex $sorted end]} {
        error "tuning::slope_at: $volts V lies outside the curve from [lindex $sorted 0] to [lindex $sorted end] V"
    }

    set nearest [lsort -real -index 0 [lmap pair $pairs {list [expr {abs([lindex $pair 0] - $volts)}] {*}$pair}]]
    lassign [lmap item [lrange $nearest 0 2] {lrange $item 1 2}] a b c
    lassign $a x0 y0
    lassign $b x1 y1
    lassign $c x2 y2
    return [expr {$y0 * ((2 * $volts - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2))) \
        + $y1 * ((2 * $volts - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2))) \
        + $y2 * ((2 * $volts - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1)))}]
}

# ONE CORNER
# Every point in one deck, then each ratio's lock point by the delay_line
# bench's own rules from the window's two ends and vpre.

proc tuning::one {} {
    variable voltages
    set folder [delay_line::setting DIR]
    set vdd [measure::to_double tuning SIGNOFF_VDD [delay_line::setting VDD]]
    set temperature [measure::to_double tuning SIGNOFF_TEMP [delay_line::setting TEMP]]
    lassign $delay_line::window bottom top
    foreach end [list $bottom $top] {
        if {$end ni $voltages} {
            error "tuning: the voltages \"$voltages\" leave out the window's end $end V"
        }
    }

    set log [spice::run [delay_line::deck [file join $folder tuning.sp] [points $voltages $vdd $temperature]]]
    set vpre [dict get [spice::values $log vpre_level] vpre_level]

    set curves {}
    foreach band $delay_line::bands {
        foreach volts [lsort -real $voltages] {
            set run [delay_line::run_figures [file join $folder [point_file $band $volts]] $vdd]
            dict set curves $band $volts [dict get $run frequency]
            puts [format "f_mhz_b%d_v%s = %.3f" $band [string map {. p} [format %.2f $volts]] \
                [expr {[dict get $run frequency] / 1e6}]]
        }
    }

    set searched {}
    foreach band $delay_line::bands {
        dict set searched $band [delay_line::frequency_at $bottom [dict get $curves $band $bottom] \
            $top [dict get $curves $band $top] $vpre]
    }
    foreach n $delay_line::ratios {
        set band [delay_line::search_band $searched $n]
        set low [dict get $curves $band $bottom]
        set high [dict get $curves $band $top]
        set vlock [format %.4f [delay_line::lock_voltage $bottom $low $top $high [expr {$n / $delay_line::tref}]]]
        set slope [slope_at [dict keys [dict get $curves $band]] [dict values [dict get $curves $band]] $vlock]
        puts "band_n$n = $band"
        puts [format "vlock_n%d = %.4f" $n $vlock]
        puts [format "kvco_n%d_mhz_per_v = %.1f" $n [expr {$slope / 1e6}]]
    }
    puts [format "vpre = %.4f" $vpre]
}

# READING A CORNER'S OUTPUT
# Returns {curves {band {volts mhz ...}} locks {n {band vlock kvco}} vpre V}
# and fails on any point or lock figure that is missing or not a number.

proc tuning::corner_figures {text voltages} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set found $name $value
        }
    }
    set names {}
    foreach band $delay_line::bands {
        foreach volts $voltages {
            lappend names [format "f_mhz_b%d_v%s" $band [string map {. p} [format %.2f $volts]]]
        }
    }
    foreach n $delay_line::ratios {
        lappend names band_n$n vlock_n$n kvco_n${n}_mhz_per_v
    }
    lappend names vpre
    foreach name $names {
        if {![dict exists $found $name]} {
            error "tuning: the bench printed no $name"
        }
        if {![regexp $measure::number_pattern [dict get $found $name]]} {
            error "tuning: $name is not a number: \"[dict get $found $name]\""
        }
    }

    set result [dict create vpre [dict get $found vpre]]
    foreach band $delay_line::bands {
        foreach volts [lsort -real $voltages] {
            dict set result curves $band $volts \
                [dict get $found [format "f_mhz_b%d_v%s" $band [string map {. p} [format %.2f $volts]]]]
        }
    }
    foreach n $delay_line::ratios {
        set band [dict get $found band_n$n]
        if {$band ni $delay_line::bands} {
            error "tuning: band_n$n is not a band: \"$band\""
        }
        dict set result locks $n [list $band [dict get $found vlock_n$n] [dict get $found kvco_n${n}_mhz_per_v]]
    }
    return $result
}

# TABLES AND SUMMARY

proc tuning::write_tables {results table_path lock_path} {
    set rows [list "corner band vctrl_v frequency_mhz"]
    set locks [list "corner n band vlock_v kvco_mhz_per_v"]
    dict for {corner figures} $results {
        dict for {band curve} [dict get $figures curves] {
            dict for {volts mhz} $curve {
                lappend rows "$corner $band $volts $mhz"
            }
        }
        dict for {n lock} [dict get $figures locks] {
            lappend locks "$corner $n [join $lock { }]"
        }
    }
    spice::write_file $table_path [join $rows \n]\n
    spice::write_file $lock_path [join $locks \n]\n
}

proc tuning::summary {results} {
    lassign $delay_line::window bottom top
    set lines {}
    dict for {corner figures} $results {
        lappend lines [format "%s: band, MHz at %.1f V, MHz at %.1f V (vpre %.3f V)" $corner $bottom $top \
            [dict get $figures vpre]]
        dict for {band curve} [dict get $figures curves] {
            lappend lines [format "  %d %9.1f %9.1f" $band [dict get $curve $bottom] [dict get $curve $top]]
        }
        lappend lines "  lock points: N, band, vlock, Kvco"
        dict for {n lock} [dict get $figures locks] {
            lassign $lock band vlock kvco
            lappend lines [format "  %d %d %.4f V %.1f MHz/V" $n $band $vlock $kvco]
        }
    }
    return [join $lines \n]
}

# ALL CORNERS
# Each corner is signoff sim of the bench in a folder of its own under
# build/tuning-curves, at most at_once of them side by side, each timed by
# GNU time. signoff's own output goes to the corner's log, and the bench's
# output stays in the run's command.log.

proc tuning::start {corner} {
    variable config
    variable bench
    variable folder
    variable logs
    set out [file join $folder $corner]
    file delete -force $out [file join $folder $corner.time]
    puts [format "tuning: signoff sim %s %s --corner %s, started at %s UTC, log build/tuning-curves/%s.log" \
        $config $bench $corner [clock format [clock seconds] -format %H:%M:%S -gmt 1] $corner]
    flush stdout
    set command [list /usr/bin/time -f "%U %S %e" -o [file join $folder $corner.time] \
        signoff sim $config $bench --corner $corner -j 1 --out $out]
    dict set logs $corner [open [file join $folder $corner.log] w]
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list tuning::finish $corner $channel]
}

proc tuning::finish {corner channel} {
    variable states
    variable logs
    puts -nonewline [dict get $logs $corner] [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close [dict get $logs $corner]
    dict set states $corner [expr {$status ? "failed: [string trim $message]" : "done"}]
    set ::tuning::finished $corner
}

proc tuning::main {corners} {
    variable root
    variable folder
    variable bench
    variable voltages
    variable at_once
    variable logs {}
    variable states {}
    if {[llength $corners] == 0} {
        error "tuning: no corners given"
    }
    if {![file executable /usr/bin/time]} {
        error "tuning: no /usr/bin/time (GNU time) to time the runs"
    }
    file mkdir $folder

    set waiting $corners
    set running 0
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $at_once} {
            start [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            incr running
        }
        vwait ::tuning::finished
        incr running -1
        puts "tuning: $::tuning::finished [dict get $states $::tuning::finished]"
    }

    set results {}
    set failed {}
    foreach corner $corners {
        set path [file join $folder $corner spec $bench $corner command.log]
        if {[catch {
            dict set results $corner [corner_figures [spice::read_file $path] $voltages]
        } message]} {
            lappend failed "$corner: $message ([dict get $states $corner], see build/tuning-curves/$corner.log)"
        }
        set timing [file join $folder $corner.time]
        if {[file isfile $timing] && [regexp {(\S+) (\S+) (\S+)\s*$} [spice::read_file $timing] -> user system wall]} {
            puts [format "tuning: %s took %.1f CPU-minutes (%.1f user, %.1f system), %.1f minutes wall" $corner \
                [expr {($user + $system) / 60.0}] [expr {$user / 60.0}] [expr {$system / 60.0}] [expr {$wall / 60.0}]]
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
    write_tables $results [file join $folder tuning_table.txt] [file join $folder lock_points.txt]
    puts [summary $results]
    puts "tuning: tables in build/tuning-curves/tuning_table.txt and lock_points.txt"
}

if {[info exists argv0] && [file normalize $argv0] eq $tuning_script} {
    set corners {}
    foreach {option value} $argv {
        switch -- $option {
            -corners { set corners [lsearch -all -inline -not -exact [split [string map {, " "} $value]] {}] }
            default {
                puts stderr "tuning: unknown option $option (-corners)"
                exit 2
            }
        }
    }
    if {[llength $corners]} {
        set status [catch {tuning::main $corners} message]
    } else {
        set status [catch tuning::one message]
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
