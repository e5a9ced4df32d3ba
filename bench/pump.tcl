set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loopgain.tcl]

namespace eval pump_bench {
    variable levels {0.6 0.9 1.2}       ;# vctrl, the window's ends and middle
    variable centre 16
}

# Largest |UP / DN - 1| in percent at the centre code, over pump entries
# {volts up downs} with downs indexed by code.
proc pump_bench::balance_pct {entries centre} {
    if {[llength $entries] == 0} {
        error "balance_pct: no pump entries"
    }
    set worst 0.0
    foreach entry $entries {
        if {[llength $entry] != 3} {
            error "balance_pct: entry \"$entry\" is not {volts up downs}"
        }
        lassign $entry volts up downs
        set up [measure::to_double balance_pct up $up]
        set down [measure::to_double balance_pct "DN at code $centre" [lindex $downs $centre]]
        if {!($up > 0) || !($down > 0)} {
            error "balance_pct: UP $up and DN $down at $volts V must both be positive"
        }
        set worst [expr {max($worst, 100.0 * abs($up / $down - 1.0))}]
    }
    return $worst
}

proc pump_bench::main {} {
    variable levels
    variable centre
    set folder [loopgain_bench::setting DIR]
    set vdd [loopgain_bench::setting VDD]
    set log [spice::run [loopgain_bench::pump_deck [file join $folder pump.sp] $levels $vdd]]
    set entries [loopgain_bench::pump_entries $log $levels]
    foreach entry $entries {
        lassign $entry volts up downs
        puts [format "up_v%s_ua = %.3f" [loopgain_bench::tag $volts] [expr {$up * 1e6}]]
        puts [format "dn16_v%s_ua = %.3f" [loopgain_bench::tag $volts] [expr {[lindex $downs $centre] * 1e6}]]
    }
    puts [format "balance_pct = %.3f" [balance_pct $entries $centre]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch pump_bench::main message]} {
        puts stderr "pump.tcl: $message"
        exit 1
    }
}
