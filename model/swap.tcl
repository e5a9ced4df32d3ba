set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model loop.tcl]

namespace eval swap {
    variable root $::root
    variable order {cpump lpf pfd {injmux dstage dlbias} {etspc_counter counter_switch} refrx bias clkbuf}
    variable voltages {0.6 0.75 0.9 1.05 1.2}
    variable fast 300e-12
    variable n 8
    variable tref 10e-9
}

# NETLISTS

proc swap::fingerprints {cells} {
    variable root
    set result {}
    foreach cell $cells {
        set sum [lindex [exec md5sum [file join $root build xschem $cell.spice]] 0]
        lappend result "$cell [string range $sum 0 7]"
    }
    return [join $result {, }]
}

proc swap::schematic_exists {group} {
    variable root
    foreach cell $group {
        if {![file isfile [file join $root xschem $cell.sch]]} {
            return 0
        }
    }
    return 1
}

proc swap::build {group} {
    variable root
    foreach cell $group {
        if {[catch {exec sh -c "cd '$root' && make build/xschem/$cell.spice" 2>@1} message]} {
            error "swap::build: make build/xschem/$cell.spice failed: $message"
        }
    }
}

# PRESET

proc swap::band_params {band} {
    return [list band2 [expr {($band >> 2) & 1}] band1 [expr {($band >> 1) & 1}] band0 [expr {$band & 1}]]
}

# Picks the band whose preset point lies nearest the middle of the control
# window, and the vctrl in it at which N ring periods are short of the
# reference by fast. Bands are tried from the fastest until the preset point
# passes the middle.
proc swap::preset {folder transistors} {
    variable voltages
    variable fast
    variable n
    variable tref
    set middle 0.9
    set target [expr {$tref - $fast}]
    set candidates {}
    for {set band 0} {$band < 8} {incr band} {
        set params [band_params $band]
        set periods [loop::ring_periods [file join $folder band$band] $transistors $params $voltages]
        if {$n * [lindex $periods end] > $target} {
            break
        }
        if {$n * [lindex $periods 0] < $target} {
            continue
        }
        set voltage [loop::preset_voltage $voltages $periods $n $tref $fast]
        lappend candidates [list $band $voltage $periods]
        if {$voltage >= $middle} {
            break
        }
    }
    if {[llength $candidates] == 0} {
        error "swap::preset: no band holds N*T = [format %.3g $target] s within vctrl [lindex $voltages 0] to [lindex $voltages end]"
    }
    set best [lindex [lsort -real -index 0 [lmap candidate $candidates {
        list [expr {abs([lindex $candidate 1] - $middle)}] $candidate
    }]] 0 1]
    lassign $best band voltage periods
    set params [band_params $band]

    # One more run at the first estimate, because the period is far from
    # linear in vctrl on transistors.
    if {[tcl::mathfunc::min {*}[lmap v $voltages {expr {abs($v - $voltage)}}]] > 1e-3} {
        set period [lindex [loop::ring_periods [file join $folder band$band refine] \
            $transistors $params [list $voltage]] 0]
        set points [lsort -real -index 0 [concat [lmap v $voltages p $periods {list $v $p}] \
            [list [list $voltage $period]]]]
        set voltage [loop::preset_voltage [lmap point $points {lindex $point 0}] \
            [lmap point $points {lindex $point 1}] $n $tref $fast]
    }
    return [dict merge $params [list vstart [format %.4f $voltage] band $band]]
}

# STEPS

proc swap::step {folder transistors} {
    set begin [clock milliseconds]
    set preset [preset [file join $folder preset] $transistors]
    set params [dict remove $preset band]
    set figures [loop::run [file join $folder loop] $transistors $params]
    dict set figures band [dict get $preset band]
    dict set figures vstart [dict get $preset vstart]
    dict set figures seconds [expr {([clock milliseconds] - $begin) / 1000}]
    return $figures
}

proc swap::row {index added figures} {
    if {[dict exists $figures failure]} {
        return [format "| %d | %s | no | | | | | | | | | | %s |" $index $added [dict get $figures failure]]
    }
    set cells [list $index $added [expr {[dict get $figures locked] ? "yes" : "no"}] [dict get $figures band]]
    lappend cells [format %.4f [dict get $figures vstart]]
    foreach name {ring_settle_ns start_error_ps align_error_ps lock_error_ps offset_ps wander_ps dj_pp_ps} {
        lappend cells [format %.1f [dict get $figures $name]]
    }
    lappend cells "[dict get $figures seconds] s"
    return "| [join $cells { | }] |"
}

proc swap::main {arguments} {
    variable root
    variable order
    set out [file join $root build swap]
    set groups $order
    set mode cumulative
    foreach {name value} $arguments {
        switch -- $name {
            -out { set out [file normalize $value] }
            -order { set groups $value }
            -mode {
                if {$value ni {cumulative single}} {
                    error "swap: -mode is cumulative or single, not $value"
                }
                set mode $value
            }
            default { error "swap: unknown option $name (-out DIR, -order GROUPS, -mode cumulative|single)" }
        }
    }
    file mkdir $out

    set header "| step | transistors | locked | band | vstart (V) | ring settle (ns) | start error (ps) | align error (ps) | lock error (ps) | offset (ps) | wander (ps) | DJ pp (ps) | time |"
    set rows [list $header [string repeat "|---" 13]|]
    set skipped {}
    set netlists {}
    set failed 0
    set transistors {}
    set index 0
    foreach group [linsert $groups 0 {}] {
        if {$group ne {}} {
            if {![schematic_exists $group]} {
                lappend skipped [join $group +]
                continue
            }
            build $group
            if {$mode eq "single"} {
                set transistors $group
            } else {
                lappend transistors {*}$group
            }
        }
        set added [expr {$transistors eq {} ? "none" : [join $transistors +]}]
        set folder [file join $out [format "step%02d" $index]]
        if {$transistors ne {}} {
            lappend netlists "step $index: [fingerprints $transistors]"
        }
        if {[catch {step $folder $transistors} figures]} {
            set figures [dict create failure [string map [list | / \n " "] $figures]]
            incr failed
        } elseif {![dict get $figures locked]} {
            incr failed
        }
        lappend rows [row $index $added $figures]
        puts [lindex $rows end]
        flush stdout
        incr index
    }

    set report [join $rows \n]
    if {[llength $skipped] > 0} {
        append report "\n\nNot swapped, no schematic: [join $skipped {, }]"
    }
    if {[llength $netlists] > 0} {
        append report "\n\nNetlists (first 8 digits of their MD5):\n\n- [join $netlists "\n- "]"
    }
    set channel [open [file join $out results.md] w]
    puts $channel $report
    close $channel
    puts ""
    puts $report
    return $failed
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {swap::main $argv} failed]} {
        puts stderr $failed
        exit 2
    }
    exit [expr {$failed > 0 ? 1 : 0}]
}
