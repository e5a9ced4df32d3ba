set root [file dirname [file dirname [file normalize [info script]]]]
# A caller that has loaded the delay-line bench keeps its thresholds.
if {[info commands ::delay_line::deck] eq {}} {
    source [file join $root bench delay_line.tcl]
}
source [file join $root tcl measure.tcl]
source [file join $root tcl spice.tcl]
source [file join $root tcl loopgain.tcl]

namespace eval loopgain_bench {
    variable root $::root
    variable levels {0.6 0.8 1.0 1.2}   ;# window voltages of K_T and G, ends equal to the delay-line window
    variable codes 32
    variable shown_codes {0 16 31}
    variable up_code 16                 ;# UP is untrimmed, measured at mid code
    variable ac_frequency 1e6
    variable decks_at_once 2
}

proc loopgain_bench::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq {}} {
        error "loopgain bench: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

proc loopgain_bench::tag {volts} {
    return [string map {. p} [format %.4g $volts]]
}

# LOCK VOLTAGE

# Control voltage at which the ring runs at the target frequency, from its
# frequencies at the window voltages, linear in the period between two of
# them. The loop comes down from vpre, so the crossing nearest the top is
# taken. A target outside the band's range gives the window's nearer end.
proc loopgain_bench::lock_point {levels frequencies target} {
    set levels [measure::numbers lock_point levels $levels]
    set frequencies [measure::numbers lock_point frequencies $frequencies]
    set target [measure::to_double lock_point target $target]
    measure::same_length lock_point levels $levels frequencies $frequencies
    measure::at_least lock_point levels $levels 2
    measure::increasing lock_point levels $levels
    for {set index [expr {[llength $levels] - 1}]} {$index > 0} {incr index -1} {
        set low [lindex $frequencies [expr {$index - 1}]]
        set high [lindex $frequencies $index]
        if {$high > $low && $target >= $low && $target <= $high} {
            return [delay_line::lock_voltage [lindex $levels [expr {$index - 1}]] $low \
                [lindex $levels $index] $high $target]
        }
    }
    if {$target > [lindex $frequencies end]} {
        return [lindex $levels end]
    }
    return [lindex $levels 0]
}

# PUMP AND CAPACITANCE DECKS
# Both decks share bench/loopgain.spice. The sources of the logic inputs carry
# the inverse of their nets.

proc loopgain_bench::template {} {
    variable root
    set text [spice::read_file [file join $root bench loopgain.spice]]
    set body [string range $text 0 [expr {[string last .end $text] - 1}]]
    return [list [string trimright $body] \
        ".include \"[setting HEADER]\"" ".include \"[setting NETLIST]\"" .control]
}

proc loopgain_bench::set_input {net level vdd} {
    return "alter v_$net dc=[expr {$level ? 0 : $vdd}]"
}

proc loopgain_bench::trim_alters {code vdd} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim_alters: code must be 0 to 31, got \"$code\""
    }
    set lines {}
    foreach bit {4 3 2 1 0} {
        lappend lines [set_input trim$bit [expr {($code >> $bit) & 1}] $vdd]
    }
    return $lines
}

proc loopgain_bench::pump_inputs {up dn vdd} {
    return [list [set_input up $up $vdd] [set_input upb [expr {!$up}] $vdd] \
        [set_input dn $dn $vdd] [set_input dnb [expr {!$dn}] $vdd]]
}

# One operating point a setting: UP on at each voltage, then DN on at each
# code. Prints up_K and dn_K_CODE for the voltage of index K.
proc loopgain_bench::pump_deck {path volts vdd} {
    variable codes
    variable up_code
    set lines [template]
    set index 0
    foreach level $volts {
        lappend lines "* vctrl $level V" "alter vhold dc=$level" {*}[pump_inputs 1 0 $vdd] \
            {*}[trim_alters $up_code $vdd] op "let up_$index = i(vhold)" "print up_$index" "destroy all" \
            {*}[pump_inputs 0 1 $vdd]
        for {set code 0} {$code < $codes} {incr code} {
            lappend lines {*}[trim_alters $code $vdd] op \
                "let dn_${index}_$code = -i(vhold)" "print dn_${index}_$code" "destroy all"
        }
        incr index
    }
    lappend lines .endc .end
    spice::write_file $path [join $lines \n]\n
    return $path
}

# Pump off at mid code, one AC point a voltage. Prints cy_K, the imaginary
# part of the current that the unit source drives into vctrl.
proc loopgain_bench::capacitance_deck {path volts vdd} {
    variable ac_frequency
    variable up_code
    set lines [template]
    lappend lines {*}[pump_inputs 0 0 $vdd] {*}[trim_alters $up_code $vdd]
    set index 0
    foreach level $volts {
        lappend lines "alter vhold dc=$level" "ac lin 1 $ac_frequency $ac_frequency" \
            "let cy_$index = imag(-i(vhold))" "print cy_$index" "destroy all"
        incr index
    }
    lappend lines .endc .end
    spice::write_file $path [join $lines \n]\n
    return $path
}

# Pump entries {volts up down} from the pump deck's log.
proc loopgain_bench::pump_entries {log volts} {
    variable codes
    set names {}
    for {set index 0} {$index < [llength $volts]} {incr index} {
        lappend names up_$index
        for {set code 0} {$code < $codes} {incr code} {
            lappend names dn_${index}_$code
        }
    }
    set values [spice::values $log $names]
    set result {}
    set index 0
    foreach level $volts {
        set down {}
        for {set code 0} {$code < $codes} {incr code} {
            lappend down [dict get $values dn_${index}_$code]
        }
        lappend result [list $level [dict get $values up_$index] $down]
        incr index
    }
    return $result
}

proc loopgain_bench::capacitances {log volts} {
    variable ac_frequency
    set result {}
    set index 0
    foreach level $volts {
        lappend result [loopgain::capacitance $ac_frequency [dict get [spice::values $log cy_$index] cy_$index]]
        incr index
    }
    return $result
}

# RING OVER THE WINDOW
# Every band at the window's ends beside the capacitance deck, the logic's
# search at vpre as the delay-line bench does it, then each searched band at
# the inner levels, stepped from its own top period. The length allows 1.1
# times the period on the chord between the window's ends, which the ring's
# convex period curve stays under. Returns {vpre tops bottoms frequencies
# bands capacitances}: frequencies holds each searched band at every level,
# bands the band of each ratio.
proc loopgain_bench::ring {folder levels ratios vdd temperature decks_at_once} {
    lassign $delay_line::window bottom top
    if {$bottom != [lindex $levels 0] || $top != [lindex $levels end]} {
        error "loopgain bench: window $bottom to $top differs from the levels $levels"
    }
    set inner [lrange $levels 1 end-1]

    set points {}
    foreach band $delay_line::bands {
        lappend points [dict create file top_b$band.txt band $band vctrl $top supply $vdd temp $temperature \
            step_from {$top} step_scale 1 length_scale 1.3 keep top]
        lappend points [dict create file bottom_b$band.txt band $band vctrl $bottom supply $vdd temp $temperature \
            step_from {$top} step_scale 1 length_scale 1.9]
    }
    set grid [delay_line::deck [file join $folder grid.sp] $points]
    set held [capacitance_deck [file join $folder capacitance.sp] $levels $vdd]
    lassign [spice::run_all [list $grid $held]] grid_log capacitance_log
    set vpre [dict get [spice::values $grid_log vpre_level] vpre_level]
    set capacitances [capacitances $capacitance_log $levels]

    set tops {}
    set bottoms {}
    set searched {}
    foreach band $delay_line::bands {
        dict set tops $band [dict get [delay_line::run_figures [file join $folder top_b$band.txt] $vdd] frequency]
        dict set bottoms $band [dict get [delay_line::run_figures [file join $folder bottom_b$band.txt] $vdd] frequency]
        dict set searched $band [delay_line::frequency_at $bottom [dict get $bottoms $band] \
            $top [dict get $tops $band] $vpre]
    }
    set bands {}
    foreach n $ratios {
        dict set bands $n [delay_line::search_band $searched $n]
    }
    set used [lsort -integer -unique [dict values $bands]]

    set decks [lrepeat $decks_at_once {}]
    set index 0
    foreach band $used {
        set period [format %.6e [expr {1.0 / [dict get $tops $band]}]]
        foreach level $inner {
            set chord [delay_line::frequency_at $bottom [dict get $bottoms $band] $top [dict get $tops $band] $level]
            set length [format %.3f [expr {1.1 * [dict get $tops $band] / $chord}]]
            set slot [expr {$index % $decks_at_once}]
            lset decks $slot end+1 [dict create file inner_b${band}_v[tag $level].txt band $band vctrl $level \
                supply $vdd temp $temperature step_from $period step_scale 1 length_scale $length]
            incr index
        }
    }
    set paths {}
    set slot 0
    foreach deck_points $decks {
        if {[llength $deck_points]} {
            lappend paths [delay_line::deck [file join $folder inner_$slot.sp] $deck_points 0]
        }
        incr slot
    }
    spice::run_all $paths

    set frequencies {}
    foreach band $used {
        set values [list [dict get $bottoms $band]]
        foreach level $inner {
            lappend values [dict get [delay_line::run_figures [file join $folder inner_b${band}_v[tag $level].txt] $vdd] frequency]
        }
        lappend values [dict get $tops $band]
        dict set frequencies $band $values
    }
    return [dict create vpre $vpre tops $tops bottoms $bottoms frequencies $frequencies bands $bands \
        capacitances $capacitances]
}

# MAIN

proc loopgain_bench::main {} {
    variable levels
    variable decks_at_once
    variable shown_codes

    set folder [setting DIR]
    file mkdir $folder
    set vdd [measure::to_double loopgain SIGNOFF_VDD [setting VDD]]
    set temperature [measure::to_double loopgain SIGNOFF_TEMP [setting TEMP]]
    set measured [ring $folder $levels $delay_line::ratios $vdd $temperature $decks_at_once]
    foreach name {vpre capacitances bands frequencies} {
        set $name [dict get $measured $name]
    }
    set used [lsort -integer -unique [dict values $bands]]
    set ring {}
    foreach band $used {
        dict set ring $band [lmap value [dict get $frequencies $band] {expr {1.0 / $value}}]
    }

    # LOCK POINTS
    set locks {}
    foreach n $delay_line::ratios {
        set band [dict get $bands $n]
        set vlock [format %.4f [lock_point $levels [dict get $frequencies $band] [expr {$n / $delay_line::tref}]]]
        dict set locks $n [list $band $vlock]
    }

    # PUMP
    set volts $levels
    dict for {n lock} $locks {
        set vlock [lindex $lock 1]
        if {[lsearch -real $volts $vlock] < 0} {
            lappend volts $vlock
        }
    }
    set pump_log [spice::run [pump_deck [file join $folder pump.sp] $volts $vdd]]
    set pump [pump_entries $pump_log $volts]

    # LOOP GAIN
    set all [loopgain::points $levels $locks $ring $pump $capacitances]
    set window {}
    set at_lock {}
    foreach point $all {
        if {[dict get $point lock]} {
            lappend at_lock $point
        } else {
            lappend window $point
        }
    }

    # REPORT
    foreach band $used {
        set slopes [loopgain::slopes $levels [dict get $ring $band]]
        puts [format "band %d: %s MHz, K_T %s ns/V at %s V" $band \
            [join [lmap value [dict get $frequencies $band] {format %.1f [expr {$value / 1e6}]}] " "] \
            [join [lmap slope $slopes {format %.3f [expr {-$slope * 1e9}]}] " "] [join $levels " "]]
    }
    foreach n $delay_line::ratios {
        lassign [dict get $locks $n] band vlock
        set gains {}
        foreach point $window {
            if {[dict get $point n] == $n} {
                lappend gains [format %.3f [dict get $point gain]]
            }
        }
        foreach point $at_lock {
            if {[dict get $point n] == $n} {
                set locked $point
            }
        }
        set code [dict get $locked code]
        lassign [loopgain::pump_at $pump $vlock] up down
        puts [format "ratio %d: band %d, vlock %.3f V, code %d, G %s at %s V, G %.3f at vlock" $n $band $vlock \
            $code [join $gains " "] [join $levels " "] [dict get $locked gain]]
        if {$code == 0 || $code == [llength $down] - 1} {
            puts "ratio $n: DN and UP balance at an end code"
        }
        puts "band_n$n = $band"
        puts [format "vlock_n%d = %.4f" $n $vlock]
        puts "trim_code_n$n = $code"
        puts [format "g_lock_n%d = %.4f" $n [dict get $locked gain]]
        puts [format "i_up_n%d_ua = %.4f" $n [expr {$up * 1e6}]]
        foreach shown $shown_codes {
            puts [format "i_dn%d_n%d_ua = %.4f" $shown $n [expr {[lindex $down $shown] * 1e6}]]
        }
        puts [format "trim_step_n%d_pct = %.4f" $n [expr {100.0 * [loopgain::trim_step $down]}]]
    }
    foreach level [list [lindex $levels 0] [lindex $levels end]] {
        lassign [loopgain::pump_at $pump $level] up down
        puts [format "i_up_v%s_ua = %.4f" [tag $level] [expr {$up * 1e6}]]
        foreach shown $shown_codes {
            puts [format "i_dn%d_v%s_ua = %.4f" $shown [tag $level] [expr {[lindex $down $shown] * 1e6}]]
        }
    }

    foreach point $all {
        if {[loopgain::unstable [dict get $point gain]]} {
            puts [format "unstable: G %.3f at ratio %d, band %d, %.3f V" [dict get $point gain] \
                [dict get $point n] [dict get $point band] [dict get $point volts]]
        }
    }
    set largest [loopgain::largest $all]
    set worst_window [loopgain::largest $window]
    puts [format "largest G %.4f at ratio %d, band %d, %.3f V" [dict get $worst_window gain] \
        [dict get $worst_window n] [dict get $worst_window band] [dict get $worst_window volts]]
    puts "g_max_n = [dict get $worst_window n]"
    puts "g_max_band = [dict get $worst_window band]"
    puts [format "g_max_vctrl = %.3f" [dict get $worst_window volts]]
    puts [format "vpre = %.4f" $vpre]
    puts [format "c_pf = %.5f" [expr {[tcl::mathfunc::min {*}$capacitances] * 1e12}]]
    foreach level $levels capacitance $capacitances {
        puts [format "c_v%s_pf = %.5f" [tag $level] [expr {$capacitance * 1e12}]]
    }
    puts [format "g_min = %.4f" [dict get [loopgain::smallest $window] gain]]
    puts [format "g_max = %.4f" [dict get $worst_window gain]]
    puts [format "g_lock_min = %.4f" [dict get [loopgain::smallest $at_lock] gain]]
    puts [format "g_lock_max = %.4f" [dict get [loopgain::largest $at_lock] gain]]
    puts [format "bandwidth_mhz = %.3f" [expr {[dict get $largest bandwidth] / 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch loopgain_bench::main message]} {
        puts stderr "loopgain.tcl: $message"
        exit 1
    }
}
