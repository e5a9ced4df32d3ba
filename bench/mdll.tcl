set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model loop.tcl]
source [file join $root bench offset.tcl]
source [file join $root tcl rtl.tcl]

namespace eval mdll {
    variable root $::root
    variable tref 10e-9
    variable fast 220e-12                ;# preset: N ring periods this much short of the reference
    variable search_cycles 64
    variable pass_count [rtl::parameter PASS_COUNT]
    variable band0_count [rtl::parameter BAND0_COUNT]
    variable voltages {0.6 0.9}          ;# window runs below vpre; the search's own run gives vpre
    variable trim_codes {0 31}
    variable trim_centre -60e-12         ;# programmed skew at the middle of the trim's zeros
    variable trim_steps {0 90 -90 180 -180 270 -270 -360}    ;# ps around the centre; code 0 lies far early at ss
    variable cycles 26                   ;# reference cycles of the closed loop after start
    variable ring_steps 50               ;# time steps a ring cycle while measuring frequency
    variable loop_steps 200              ;# and in the closed loop
    variable ratios {8 5}
}

proc mdll::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq {}} {
        error "loop bench: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

proc mdll::setup {} {
    return [dict create header [setting HEADER] netlist [setting NETLIST]]
}

# CODES

proc mdll::code_params {names code} {
    set result {}
    set bit [llength $names]
    foreach name $names {
        incr bit -1
        dict set result $name [expr {($code >> $bit) & 1}]
    }
    return $result
}

proc mdll::ratio_params {n} {
    return [code_params {nsel1 nsel0} [expr {$n - 5}]]
}

proc mdll::band_params {band} {
    return [code_params {band2 band1 band0} $band]
}

proc mdll::trim_params {code} {
    return [code_params {trim4 trim3 trim2 trim1 trim0} $code]
}

# RING AT THIS CORNER
# The ring runs free in the whole core (start low), so it carries every load
# it has in the loop.

proc mdll::periods {folder n band voltages {preset 0}} {
    variable tref
    variable ring_steps
    set step [expr {$tref / $n / $ring_steps}]
    set params [dict merge [ratio_params $n] [band_params $band] \
        [list vdd [setting VDD] use_preset $preset tstep $step]]
    return [loop::ring_periods $folder {} $params $voltages [setup]]
}

# The logic's band search: a binary search for the slowest band that runs
# fast enough at vpre, where fast enough is the logic's pass count of
# terminal counts in 64 reference cycles, and band 0 is accepted from its own
# count. Returns the band, and the ring period and vctrl of its run at vpre.
proc mdll::band_search {folder n} {
    variable tref
    variable search_cycles
    variable pass_count
    variable band0_count
    set band 0
    set found {}
    foreach bit {4 2 1} {
        set trial [expr {$band | $bit}]
        set run [file join $folder search$trial]
        set period [lindex [periods $run $n $trial {1.2} 1] 0]
        if {$search_cycles * $tref / ($n * $period) >= $pass_count} {
            set band $trial
            set found [list $period [preset_level $run]]
        }
    }
    if {$found eq {}} {
        set run [file join $folder search0]
        set period [lindex [periods $run $n 0 {1.2} 1] 0]
        if {$search_cycles * $tref / ($n * $period) < $band0_count} {
            error "loop bench: no band runs fast enough at vpre for N = $n (band 0: N*T = [format %.4g [expr {$n * $period}]] s)"
        }
        set found [list $period [preset_level $run]]
    }
    return [list $band {*}$found]
}

# vctrl at the end of a ring run held at vpre, which is vpre itself.
proc mdll::preset_level {folder} {
    set table [measure::read_table [file join $folder ring00 loop.txt]]
    return [lindex [measure::column $table v(vctrl)] end]
}

# vctrl at the preset point (fast) and at lock, from the periods across the
# window of the chosen band and its period at vpre, the window's top, which
# the band search has already run.
proc mdll::preset {folder n band vpre_period vpre} {
    variable voltages
    variable tref
    variable fast
    if {!($vpre > [lindex $voltages end])} {
        error "loop bench: vpre [format %.4f $vpre] V is not above the window runs ($voltages V)"
    }
    set levels [list {*}$voltages $vpre]
    set periods [list {*}[periods [file join $folder window] $n $band $voltages] $vpre_period]
    return [list [loop::preset_voltage $levels $periods $n $tref $fast] \
        [loop::preset_voltage $levels $periods $n $tref 0]]
}

# TRIM
# The code whose static offset, measured by the offset bench at the lock
# voltage, lies nearest zero: linear between the measured codes, rounded.

proc mdll::trim_code {offsets} {
    if {[catch {dict size $offsets}]} {
        error "mdll::trim_code: offsets are not a list of codes and offsets: \"$offsets\""
    }
    dict for {code offset} $offsets {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "mdll::trim_code: code \"$code\" is not a trim code from 0 to 31"
        }
        dict set offsets $code [measure::to_double mdll::trim_code "offset at code $code" $offset]
    }
    set codes [lsort -integer [dict keys $offsets]]
    set values [lmap code $codes {dict get $offsets $code}]
    if {[llength $codes] < 2} {
        error "mdll::trim_code: needs offsets at two codes or more"
    }
    set chosen {}
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        set a [dict get $offsets $low]
        set b [dict get $offsets $high]
        if {$a == 0} {
            set chosen $low
            break
        }
        if {($a < 0) != ($b < 0) || $b == 0} {
            set chosen [expr {$low + ($high - $low) * $a / ($a - $b)}]
            break
        }
    }
    if {$chosen eq {}} {
        # out of reach: the end code with the smaller offset
        set chosen [expr {abs([lindex $values 0]) < abs([lindex $values end]) ? [lindex $codes 0] : [lindex $codes end]}]
    }
    return [expr {max(0, min(31, int(round($chosen))))}]
}

# Offsets of the end codes alone at the lock voltage, around a fixed centre:
# the trim is linear in the code, and a window sweep to find the centre would
# cost more than the closed loop.
proc mdll::offsets_at {vlock} {
    variable trim_codes
    variable trim_centre
    variable trim_steps
    set result [bench::offset_run [format %.4f $vlock] $trim_codes $trim_centre $trim_steps]
    set offsets {}
    dict for {code zero} [dict get $result zeros] {
        dict set offsets $code [expr {$zero + [dict get $result mux]}]
    }
    return $offsets
}

# ONE RATIO
# Band search, preset, trim and the closed loop for one N, printed as
# name = value lines for the parent.

# Progress on stderr, a line as each stage starts, with the time since the
# first, so that a long run shows where it is.
proc mdll::stage {n name} {
    variable started
    if {![info exists started]} {
        set started [clock milliseconds]
    }
    puts stderr [format "loop N = %d: %s (at %.0f s)" $n $name [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc mdll::one {n} {
    variable tref
    variable loop_steps
    set folder [setting DIR]
    stage $n "band search"
    lassign [band_search $folder $n] band vpre_period vpre
    stage $n "preset of band $band"
    lassign [preset $folder $n $band $vpre_period $vpre] vstart vlock
    stage $n [format "trim at vlock %.3f V" $vlock]
    set offsets [offsets_at $vlock]
    set trim [trim_code $offsets]

    stage $n [format "closed loop, trim %d, vctrl from %.3f V" $trim $vstart]
    set params [dict merge [ratio_params $n] [band_params $band] [trim_params $trim] \
        [list vdd [setting VDD] vstart [format %.5f $vstart] tstep [expr {$tref / $n / $loop_steps}] tcycles $::mdll::cycles]]
    set figures [loop::run [file join $folder loop] {} $params [setup]]
    stage $n "done"

    puts "band = $band"
    puts [format "vpre = %.4f" $vpre]
    puts [format "vstart = %.4f" $vstart]
    puts [format "vlock = %.4f" $vlock]
    puts "trim = $trim"
    dict for {code offset} $offsets {
        puts [format "offset_c%d_ps = %.2f" $code [expr {$offset * 1e12}]]
    }
    loop::print $figures
}

# MAIN
# Each ratio runs in a process of its own, each in a folder of its own, so
# the two loops run side by side.

proc mdll::main {} {
    variable ratios
    set folder [setting DIR]
    set channels {}
    foreach n $ratios {
        set dir [file join $folder n$n]
        file mkdir $dir
        set ::env(SIGNOFF_DIR) $dir
        dict set channels $n [open |[list [info nameofexecutable] [info script] -n $n 2>@1] r]
    }
    set ::env(SIGNOFF_DIR) $folder

    set figures {}
    set failed {}
    dict for {n channel} $channels {
        set text [read $channel]
        if {[catch {close $channel} message]} {
            lappend failed "N = $n: [string trim $text]"
            continue
        }
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $n $name $value
                puts "${name}_n$n = $value"
            }
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }

    foreach n $ratios {
        foreach name {lock_error_ps start_error_ps dj_pp_ps power_mw} {
            if {![dict exists $figures $n $name] || ![string is double -strict [dict get $figures $n $name]]} {
                error "loop bench: no $name for N = $n"
            }
        }
    }
    set lock [tcl::mathfunc::max {*}[lmap n $ratios {dict get $figures $n lock_error_ps}]]
    set start [tcl::mathfunc::min {*}[lmap n $ratios {dict get $figures $n start_error_ps}]]
    set spread [tcl::mathfunc::max {*}[lmap n $ratios {dict get $figures $n dj_pp_ps}]]
    puts [format "lock_error_ps = %.3f" $lock]
    puts [format "start_error_ps = %.3f" $start]
    puts [format "dj_pp_ps = %.3f" $spread]
    puts [format "power_mw = %.4f" [dict get $figures 8 power_mw]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-n"} {
        set status [catch {mdll::one [lindex $argv 1]} message]
    } else {
        set status [catch mdll::main message]
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
