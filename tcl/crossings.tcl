set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval crossings {
    variable root $::root
    variable config bench/crossings.toml
    variable folder [file join $::root build crossings]
    variable corners {cross_a cross_b cross_c cross_d cross_e}
    variable benches {delay_line offset loopgain inject counter pump buffer}
    variable jobs 3
    variable running {}                 ;# channel -> run
    variable results {}                 ;# corner,bench -> result
}

proc crossings::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CORNER TEMPERATURES
# The temperature of every [[corner]] in a configuration and the files it
# includes, whose paths are relative to the project's root. Each run sets
# --at temp to it, because the rows that sweep both temperature ends would
# otherwise run at those ends and not at the crossing's.

proc crossings::temperatures {path root} {
    set found {}
    set name {}
    foreach line [split [read_file $path] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^include\s*=\s*"([^"]+)"$} $line -> included]} {
            set found [dict merge $found [temperatures [file join $root $included] $root]]
        } elseif {[regexp {^\[\[?} $line]} {
            set name [expr {$line eq {[[corner]]} ? {?} : {}}]
        } elseif {$name ne {} && [regexp {^name\s*=\s*"([^"]+)"$} $line -> value]} {
            set name $value
        } elseif {$name ne {} && [regexp {^temp\s*=\s*(\S+)$} $line -> value]} {
            if {$name eq {?} || ![regexp $measure::number_pattern $value]} {
                error "crossings: unreadable corner temperature \"$line\" in $path"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc crossings::temperature {temperatures corner} {
    if {![dict exists $temperatures $corner]} {
        error "crossings: no corner $corner with a temperature in the configuration"
    }
    return [dict get $temperatures $corner]
}

# READING A RUN
# signoff prints one verdict line a row, for example
#   row pump_balance, met on the schematic: 4.267 % (at most 10) at cross_b temp=125.0
#   row power, not measured: 1 of 1 runs gave no value: at ss, no line ...
# Each becomes {status met|missed|none value V unit U limit L where W text T}.

proc crossings::rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {[regexp {^row (\w+), not measured: (.*)$} $line -> name reason]} {
            dict set rows $name [dict create status none text $reason]
        } elseif {[regexp {^row (\w+), ([^:]+): (\S+) (\S*) ?\((at (?:most|least) \S+)\) at (.+)$} \
                $line -> name verdict value unit limit where]} {
            if {![regexp $measure::number_pattern $value]} {
                error "crossings: row $name has no number: \"$line\""
            }
            set status [expr {[string match "met*" $verdict] ? "met" : "missed"}]
            dict set rows $name [dict create status $status value $value unit $unit limit $limit \
                where $where text $verdict]
        } else {
            error "crossings: unread verdict line \"$line\""
        }
    }
    return $rows
}

# GNU time's "%U %S %e" as CPU seconds, wall seconds and the command's exit
# status, which GNU time writes on a line of its own when it is not 0.
proc crossings::times {text} {
    set lines [split [string trim $text] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $fields] != 3 || [lsearch -not -regexp $fields $measure::number_pattern] >= 0} {
        error "crossings: no CPU and wall time in \"$text\""
    }
    lassign $fields user system wall
    set exit 0
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^Command exited with non-zero status (\d+)$} $line -> status]} {
            set exit $status
        } elseif {[regexp {^Command terminated by signal (\d+)$} $line -> signal]} {
            set exit [expr {128 + $signal}]
        } else {
            error "crossings: unread line \"$line\" in the run's time"
        }
    }
    return [list [expr {$user + $system}] $wall $exit]
}

# A run gave its figures when it printed a verdict for at least one row and
# every row has a figure. signoff exits 1 on a missed row as well, so a
# non-zero exit counts only when no row missed.
proc crossings::complete {result} {
    set rows [dict get $result rows]
    if {[dict size $rows] == 0} {
        return 0
    }
    set missed 0
    dict for {name row} $rows {
        switch -- [dict get $row status] {
            none {return 0}
            missed {set missed 1}
        }
    }
    return [expr {[dict get $result exit] == 0 || $missed}]
}

# SUMMARY
# The worst of a row over the crossings, by its limit. Rows without a figure
# are left out of it.

proc crossings::worst {limit values} {
    if {![regexp {^at (most|least) } $limit -> side]} {
        error "crossings: unknown limit \"$limit\""
    }
    set worst {}
    foreach value $values {
        if {![regexp $measure::number_pattern $value]} {
            error "crossings: \"$value\" is not a number"
        }
        if {$worst eq {} || ($side eq "most" && $value > $worst) || ($side eq "least" && $value < $worst)} {
            set worst $value
        }
    }
    return $worst
}

# results maps corner,bench to {exit E rows R times T} or {error MESSAGE}.
proc crossings::summary {results corners benches} {
    set lines {}
    set passed 1
    set width [expr {max(14, [tcl::mathfunc::max {*}[lmap corner $corners {string length $corner}]])}]
    set header [format "%-18s %-16s" row limit]
    foreach corner $corners {
        append header [format " %-${width}s" $corner]
    }
    lappend lines "$header worst"
    foreach bench $benches {
        # rows of the bench, in the order first printed
        set names {}
        foreach corner $corners {
            set result [dict get $results $corner,$bench]
            if {[dict exists $result rows]} {
                foreach name [dict keys [dict get $result rows]] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                }
            }
        }
        if {$names eq {}} {
            lappend lines [format "%-18s %-16s" $bench "no rows"]
        }
        foreach name $names {
            set limit {}
            set unit {}
            set values {}
            set cells {}
            foreach corner $corners {
                set result [dict get $results $corner,$bench]
                if {[dict exists $result error]} {
                    lappend cells "NO FIGURE"
                    continue
                }
                if {![dict exists $result rows $name]} {
                    lappend cells "-"
                    continue
                }
                set row [dict get $result rows $name]
                if {[dict get $row status] eq "none"} {
                    lappend cells "NO FIGURE"
                    continue
                }
                set limit [dict get $row limit]
                set unit [dict get $row unit]
                lappend values [dict get $row value]
                lappend cells [expr {[dict get $row status] eq "missed" ? "[dict get $row value] MISS" : [dict get $row value]}]
            }
            set line [format "%-18s %-16s" $name [string trim "$limit $unit"]]
            foreach cell $cells {
                append line [format " %-${width}s" $cell]
            }
            lappend lines "$line [expr {$limit eq {} ? {} : [worst $limit $values]}]"
        }
    }

    # runs
    lappend lines {}
    foreach bench $benches {
        foreach corner $corners {
            set result [dict get $results $corner,$bench]
            set label [format "%-10s %-10s" $bench $corner]
            if {[dict exists $result error]} {
                lappend lines "$label gave no figure: [dict get $result error]"
                set passed 0
                continue
            }
            set time {}
            if {[dict exists $result times]} {
                lassign [dict get $result times] cpu wall
                set time [format "%.1f CPU-minutes, %.1f minutes wall" [expr {$cpu / 60.0}] [expr {$wall / 60.0}]]
            }
            if {[complete $result]} {
                lappend lines "$label $time"
                continue
            }
            set passed 0
            set reasons [list "exit [dict get $result exit]"]
            dict for {name row} [dict get $result rows] {
                if {[dict get $row status] eq "none"} {
                    lappend reasons "$name: [dict get $row text]"
                }
            }
            lappend lines "$label $time, gave no figure ([join $reasons {; }])"
        }
    }
    lappend lines [expr {$passed ? "crossings: every run gave its figures" : "crossings: NOT every run gave its figures"}]
    return [list $passed [join $lines \n]]
}

# RUNS

proc crossings::start {corner bench temperature} {
    variable root
    variable config
    variable folder
    variable running
    set base [file join $folder $corner]
    file mkdir $base
    set timing [file join $base $bench.time]
    file delete -force [file join $base $bench] $timing
    set log [open [file join $base $bench.log] w]
    set command [list /usr/bin/time -f "%U %S %e" -o $timing \
        signoff sim [file join $root $config] $bench --corner $corner --at temp=$temperature -j 1 \
        --out [file join $base $bench] 2>@1]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create corner $corner bench $bench log $log]
    fileevent $channel readable [list crossings::output $channel]
    puts [format "crossings: %s at %s (temp %s) started at %s UTC, log build/crossings/%s/%s.log" $bench $corner \
        $temperature [clock format [clock seconds] -format %H:%M:%S -gmt 1] $corner $bench]
    flush stdout
}

proc crossings::output {channel} {
    variable running
    variable results
    set run [dict get $running $channel]
    puts -nonewline [dict get $run log] [read $channel]
    if {![eof $channel]} {
        return
    }

    # the exit status is read back from GNU time's file
    fconfigure $channel -blocking 1
    catch {close $channel}
    close [dict get $run log]
    dict unset running $channel
    set corner [dict get $run corner]
    set bench [dict get $run bench]
    dict set results $corner,$bench [finish $corner $bench]
}

# A run's result from its log and time in build/crossings/CORNER.
proc crossings::finish {corner bench} {
    variable folder
    set log [file join $folder $corner $bench.log]
    set timing [file join $folder $corner $bench.time]
    if {[catch {
        if {![file isfile $log] || ![file isfile $timing]} {
            error "no log or no time of the run in build/crossings/$corner"
        }
        lassign [times [read_file $timing]] cpu wall exit
        set result [dict create exit $exit rows [rows [read_file $log]] times [list $cpu $wall]]
        if {[dict size [dict get $result rows]] == 0} {
            error "exit $exit and no verdict lines, see build/crossings/$corner/$bench.log"
        }
    } message]} {
        return [dict create error $message]
    }
    return $result
}

proc crossings::main {arguments} {
    variable root
    variable config
    variable corners
    variable benches
    variable jobs
    variable running
    variable results
    set summary_only 0
    foreach {option value} $arguments {
        switch -- $option {
            -crossings {set corners $value}
            -benches {set benches $value}
            -jobs {set jobs $value}
            -summary {set summary_only $value}
            default {error "crossings: unknown option $option"}
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "crossings: jobs \"$jobs\" is not a positive integer"
    }
    if {$corners eq {} || $benches eq {}} {
        error "crossings: no crossings or no benches given"
    }
    if {![file executable /usr/bin/time]} {
        error "crossings: no /usr/bin/time (GNU time) to time the runs"
    }
    set temperatures [temperatures [file join $root $config] $root]

    # longest benches first, so the short ones fill in at the end
    set queue {}
    foreach bench $benches {
        foreach corner $corners {
            lappend queue [list $corner $bench [temperature $temperatures $corner]]
        }
    }
    if {$summary_only} {
        foreach entry $queue {
            lassign $entry corner bench
            dict set results $corner,$bench [finish $corner $bench]
        }
    }
    while {!$summary_only && ([llength $queue] > 0 || [dict size $running] > 0)} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            start {*}[lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait crossings::results
    }

    lassign [summary $results $corners $benches] passed text
    puts $text
    return $passed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} passed]} {
        puts stderr $passed
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
