set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval flow {
    variable root $::root
    variable design phemul_ctrl
    variable platform sky130hd
    variable corners {slow fast}
}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "flow: no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ROUTING VIOLATIONS
# The router's log gives the count after each iteration, and its DRC report
# lists what is left as one block a violation. The two must agree.
proc flow::violations {log_text drc_text} {
    set counts [regexp -all -inline -line {Number of violations = (.*)$} $log_text]
    if {[llength $counts] == 0} {
        error "flow: the routing log gives no violation count"
    }
    set last [string trim [lindex $counts end]]
    if {![regexp {^([0-9]+)\.?$} $last -> count]} {
        error "flow: the routing log's last violation count is not a count: \"$last\""
    }
    set count [scan $count %d]
    set listed [regexp -all -line {^\s*violation type:} $drc_text]
    if {$listed != $count} {
        error "flow: the DRC report lists $listed violations where the routing log ends at $count"
    }
    return $count
}

# WORST SLACK
# The report holds, for each corner and check, a heading line
# "corner NAME setup|hold" and the worst slack of every path group. The
# result is the worst over groups and corners of each check.
proc flow::slacks {text corners} {
    set found {}
    set heading {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            set heading [list $corner $check]
            if {[dict exists $found $heading]} {
                error "flow: $corner $check appears twice in the slack report"
            }
            dict set found $heading {}
            continue
        }
        if {$line eq {} || [string match Group* $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {$heading eq {}} {
            error "flow: slack report line before any corner: \"$line\""
        }
        if {![regexp {^(.*\S)\s+(\S+)$} $line -> group slack] || ![string is double -strict $slack]
                || [string is double -strict $group]} {
            error "flow: unreadable slack line \"$line\""
        }
        dict lappend found $heading $slack
    }

    set worst {}
    foreach check {setup hold} {
        set values {}
        foreach corner $corners {
            set key [list $corner $check]
            if {![dict exists $found $key]} {
                error "flow: no $check slack at corner $corner"
            }
            if {[llength [dict get $found $key]] == 0} {
                error "flow: the $check report at corner $corner has no path group"
            }
            lappend values {*}[dict get $found $key]
        }
        dict set worst $check [tcl::mathfunc::min {*}$values]
    }
    return $worst
}

# RUN
# Every run starts from an empty work folder, so that no report of an
# earlier run can stand in for a missing one.
proc flow::run {work} {
    variable root
    variable design
    variable platform
    global env

    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(TMPDIR) /tmp

    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set subfolder [file join $platform $design base]
    set target [file join $work logs $subfolder 6_report.log]
    set log [file join $work flow.log]
    set command [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work PROJECT_ROOT=$root $target]
    if {[catch {exec -ignorestderr {*}$command > $log 2>@1} message]} {
        error "flow: the flow stopped ($message); see $log"
    }
    return [dict create \
        route_log [file join $work logs $subfolder 5_2_route.log] \
        drc [file join $work reports $subfolder 5_route_drc.rpt] \
        slack [file join $work reports $subfolder 6_corner_slack.rpt]]
}

proc flow::main {} {
    variable root
    variable corners
    global env

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne {}} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    set reports [run $work]

    set count [violations [read_report [dict get $reports route_log]] [read_report [dict get $reports drc]]]
    set worst [slacks [read_report [dict get $reports slack]] $corners]
    puts "violations = $count"
    puts [format "setup_slack_ns = %.3f" [dict get $worst setup]]
    puts [format "hold_slack_ns = %.3f" [dict get $worst hold]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr $message
        exit 1
    }
}
