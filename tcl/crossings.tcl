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
# includes. Each run sets --at temp to it, because the rows that sweep both
# temperature ends would otherwise run at those ends and not at the crossing's.

proc crossings::temperatures {path} {
    set found {}
    set name {}
    foreach line [split [read_file $path] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^include\s*=\s*"([^"]+)"$} $line -> included]} {
            set found [dict merge $found [temperatures [file join [file dirname $path] .. $included]]]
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

# GNU time's "%U %S %e" as CPU and wall seconds.
proc crossings::times {text} {
    set fields [regexp -all -inline {\S+} [lindex [split [string trim $text] \n] end]]
    if {[llength $fields] != 3 || [lsearch -not -regexp $fields $measure::number_pattern] >= 0} {
        error "crossings: no CPU and wall time in \"$text\""
    }
    lassign $fields user system wall
    return [list [expr {$user + $system}] $wall]
}

# A run gave its figures when signoff exited 0 and every row it printed has one.
proc crossings::complete {result} {
    if {[dict get $result exit] != 0 || [dict size [dict get $result rows]] == 0} {
        return 0
    }
    dict for {name row} [dict get $result rows] {
        if {[dict get $row status] eq "none"} {
            return 0
        }
    }
    return 1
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
    set width [expr {max(10, [tcl::mathfunc::max {*}[lmap corner $corners {string length $corner}]])}]
    set header [format "%-18s %-16s" row limit]
    foreach corner $corners {
        append header [format " %-${width}s" $corner]
    }
    lappend lines "$header worst"
    set failures {}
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
                if {![dict exists $result rows $name]} {
                    lappend cells "no run"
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
    dict set running $channel [dict create corner $corner bench $bench log $log timing $timing]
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
    fconfigure $channel -blocking 1
    set exit 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set exit [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    close [dict get $run log]
    dict unset running $channel
    set corner [dict get $run corner]
    set bench [dict get $run bench]
    if {[catch {finish $corner $bench $exit [dict get $run timing]} result]} {
        set result [dict create error $result]
    }
    dict set results $corner,$bench $result
}

proc crossings::finish {corner bench exit timing} {
    variable folder
    set log [file join $folder $corner $bench.log]
    set result [dict create exit $exit rows [rows [read_file $log]]]
    if {[file isfile $timing]} {
        dict set result times [times [read_file $timing]]
    }
    if {[dict size [dict get $result rows]] == 0} {
        error "exit $exit and no verdict lines, see build/crossings/$corner/$bench.log"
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
    foreach {option value} $arguments {
        switch -- $option {
            -crossings {set corners $value}
            -benches {set benches $value}
            -jobs {set jobs $value}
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
    set temperatures [temperatures [file join $root $config]]

    # longest benches first, so the short ones fill in at the end
    set queue {}
    foreach bench $benches {
        foreach corner $corners {
            lappend queue [list $corner $bench [temperature $temperatures $corner]]
        }
    }
    while {[llength $queue] > 0 || [dict size $running] > 0} {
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
