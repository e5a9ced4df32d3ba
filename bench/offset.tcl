set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
source [file join $root tcl offset.tcl]

namespace eval bench {
    variable period 10e-9         ;# reference period, one compare each
    variable ring 1.25e-9         ;# ring period of the fb edges
    variable first 40e-9          ;# first compare, after the bias has started
    variable start 15             ;# compares dropped at the start of a deck
    variable warm 2               ;# compares dropped when a code starts
    variable capacitance 1e-12    ;# bench capacitor on vctrl
    variable ref_ramp 250e-12     ;# 0 to 100%, so 200 ps from 10 to 90%
    variable logic_ramp 100e-12
    variable step 100p            ;# largest time step, between compares
    variable window_skews {0}     ;# programmed skews of the window sweep, alternating
    for {set skew 20} {$skew <= 400} {incr skew 20} {
        lappend window_skews [expr {$skew * 1e-12}] [expr {-$skew * 1e-12}]
    }
    # The window's early edge lies beyond -380 ps at ss with the L = 0.3 um
    # window inverters. These come last, early side alone: beyond +440 ps the
    # fb edge leaves the gate.
    for {set skew 440} {$skew <= 600} {incr skew 40} {
        lappend window_skews [expr {-$skew * 1e-12}]
    }
    variable steps {0 45 -45 90 -90 135 -135 180 -180 225 -225 270 -270 315 -315 360 -360 405 -405}    ;# programmed skews (ps), alternating to hold vctrl; wide enough for the zero of codes 0 and 31
    variable codes {16 0 31}
    variable levels {0.6 0.9 1.2}
}

proc bench::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq {}} {
        error "offset bench: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

# WAVEFORMS

# PWL points of a signal that starts at level initial and moves to each level
# of events (time level pairs, in order) with a linear ramp centred on the time.
proc bench::pwl {events ramp high {initial 0}} {
    set points [list 0 [expr {$initial * $high}]]
    set level $initial
    set last 0
    foreach {time next} $events {
        if {$next == $level} continue
        set begin [expr {$time - $ramp / 2.0}]
        if {$begin <= $last} {
            error "offset bench: edges closer than the ramp at [format %.4g $time] s"
        }
        lappend points [format %.6e $begin] [expr {$level * $high}] \
            [format %.6e [expr {$time + $ramp / 2.0}]] [expr {$next * $high}]
        set last [expr {$time + $ramp / 2.0}]
        set level $next
    }
    lappend points 1 [expr {$level * $high}]
    return "pwl([join $points { }])"
}

# A logic input as the counter or the logic would drive it: a source through
# 100 ohm into a kit inverter, so the source carries the inverse.
proc bench::driver {net initial events wn wp} {
    variable logic_ramp
    set vdd [setting VDD]
    set inverse [concat {*}[lmap {time level} $events {list $time [expr {1 - $level}]}]]
    return [list \
        "v_$net ${net}_src 0 [pwl $inverse $logic_ramp $vdd [expr {1 - $initial}]]" \
        "r_$net ${net}_src ${net}_in 100" \
        "xn_$net $net ${net}_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=$wn" \
        "xp_$net $net ${net}_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=$wp"]
}

# ONE DECK

# slots: one entry a reference cycle, each {skew code ?warm?}. Returns the
# deck text and the compares as {index time skew code warm}.
proc bench::deck {title level slots} {
    variable period
    variable ring
    variable first
    variable capacitance
    variable ref_ramp
    variable logic_ramp
    set vdd [setting VDD]

    set ref {}
    set fb {}
    set sel {}
    set selb {}
    set gate {}
    set trims {}
    set compares {}
    set index 0
    foreach entry $slots {
        lassign $entry skew code warm
        set time [expr {$first + $index * $period}]
        incr index
        lappend ref $time 1 [expr {$time + $period / 2}] 0
        lappend trims [expr {$time - $period / 2}] $code
        set edge [expr {$time + $skew}]
        foreach shift [list [expr {-$ring}] 0 $ring] {
            lappend fb [expr {$edge + $shift}] 1 [expr {$edge + $shift + $ring / 2}] 0
        }

        # sel and gate open after the fb fall that precedes the compared edge,
        # selb and sel make before break, and gate closes one ring period
        # after the compared fb edge
        set open [expr {$edge - $ring / 2 + 150e-12}]
        lappend sel $open 1 [expr {$time + 400e-12}] 0
        lappend selb [expr {$open + 50e-12}] 0 [expr {$time + 300e-12}] 1
        lappend gate $open 1 [expr {$edge + $ring}] 0
        lappend compares [list $index $time $skew $code [expr {$warm eq "warm"}]]
    }
    set stop [expr {$first + $index * $period}]

    set lines [list "* offset bench, $title" \
        ".include \"[setting HEADER]\"" ".include \"[setting NETLIST]\"" \
        "vdd vdd 0 {vdd}"]

    lappend lines "* REFERENCE" \
        "v_ref ref_src 0 [pwl $ref $ref_ramp $vdd]" \
        "r_ref ref_src ref_in 50" \
        "xrx ref_in ref vdd 0 refrx" \
        "cw_ref ref 0 8f"

    # A ring-like fb edge, three rises a compare one ring period apart. The
    # last stage is small so that the edge is as slow as the starved ring's
    # (about 340 ps rise and 210 ps fall from 10 to 90% at tt).
    lappend lines "* FEEDBACK EDGE" \
        "v_fb fb_src 0 [pwl $fb $logic_ramp $vdd]" \
        "r_fb fb_src fb_in 50" \
        "xn_fb1 fb_mid fb_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1" \
        "xp_fb1 fb_mid fb_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2" \
        "xn_fb2 fb fb_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.7" \
        "xp_fb2 fb fb_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.4" \
        "cw_fb fb 0 10f" \
        "cw_fb_mid fb_mid 0 1f"

    # the counter and the buffer also hang on fb
    lappend lines "* LOADS" \
        "xn_fbload1 fb_load1 fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1" \
        "xp_fbload1 fb_load1 fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.8" \
        "xn_fbload2 fb_load2 fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1" \
        "xp_fbload2 fb_load2 fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2" \
        "xn_muxload mux_load mux 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4" \
        "xp_muxload mux_load mux vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8" \
        "cw_mux mux 0 2f" \
        "xn_early early_load early 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42" \
        "xp_early early_load early vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84" \
        "xn_win win_load win 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42" \
        "xp_win win_load win vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84" \
        "cw_early early 0 20f" \
        "cw_win win 0 20f" \
        "xn_idl idl idl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10" \
        "cw_vpre vpre 0 5f"
    foreach net {up upb dn dnb} {
        lappend lines "cw_$net $net 0 5f"
    }

    lappend lines "* LOGIC INPUTS"
    lappend lines {*}[driver sel 0 $sel 1 2] {*}[driver selb 1 $selb 1 2] {*}[driver gate 0 $gate 0.42 0.84]
    lappend lines {*}[driver en 1 {} 0.42 0.84]
    foreach bit {4 3 2 1 0} {
        set events {}
        foreach {time code} $trims {
            lappend events $time [expr {($code >> $bit) & 1}]
        }
        lappend lines {*}[driver trim$bit [lindex $events 1] $events 0.42 0.84]
    }

    lappend lines "* BLOCKS" \
        "xmux ref fb sel selb mux vdd 0 injmux" \
        "xpfd ref fb gate up upb dn dnb early win vdd 0 pfd" \
        "xcp up upb dn dnb en trim4 trim3 trim2 trim1 trim0 ipump vctrl vdd 0 cpump" \
        "xbias en ipump idl vpre vdd 0 bias" \
        "c_bench vctrl 0 $capacitance" \
        ".ic v(vctrl)=$level"

    set half [expr {$vdd / 2.0}]
    lappend lines ".control" "save v(ref) v(fb) v(mux) v(vctrl) v(win) v(early) v(up) v(dn)" \
        "tran 1p [format %.6e $stop] 0 $::bench::step"
    foreach compare $compares {
        lassign $compare index time skew
        set edge [expr {$time + $skew}]
        set near [format %.6e [expr {$time - 1e-9}]]
        lappend lines \
            "meas tran tref_$index when v(ref)=$half rise=1 td=$near" \
            "meas tran tfb_$index when v(fb)=$half rise=1 td=[format %.6e [expr {$edge - 0.5e-9}]]" \
            "meas tran tfbp_$index when v(fb)=$half rise=1 td=[format %.6e [expr {$edge - $ring - 0.5e-9}]]" \
            "meas tran tmuxr_$index when v(mux)=$half rise=1 td=[format %.6e [expr {$time - 0.1e-9}]]" \
            "meas tran tmuxf_$index when v(mux)=$half rise=1 td=[format %.6e [expr {$edge - $ring - 0.4e-9}]]" \
            "meas tran vq_$index find v(vctrl) at=[format %.6e [expr {$time - 2e-9}]]" \
            "meas tran vqe_$index find v(vctrl) at=[format %.6e [expr {$time + $period - 2e-9}]]" \
            "meas tran win_$index find v(win) at=[format %.6e [expr {$time + 5e-9}]]" \
            "meas tran early_$index find v(early) at=[format %.6e [expr {$time + 5e-9}]]" \
            "meas tran wup_$index trig v(up) val=$half rise=1 td=$near targ v(up) val=$half fall=1 td=$near" \
            "meas tran wdn_$index trig v(dn) val=$half rise=1 td=$near targ v(dn) val=$half fall=1 td=$near"
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $compares]
}

# Runs one deck and returns one dict a compare: skew (fb minus ref at the PFD),
# charge, the two mux delays, the flags and the pulse widths.
proc bench::run {name title level slots} {
    variable capacitance
    set vdd [setting VDD]
    lassign [deck $title $level $slots] text compares
    set path [file join [setting DIR] $name.sp]
    spice::write_file $path $text
    set log [spice::run $path]

    set names {}
    foreach compare $compares {
        set index [lindex $compare 0]
        foreach key {tref tfb tfbp tmuxr tmuxf vq vqe win early wup wdn} {
            lappend names ${key}_$index
        }
    }
    set values [spice::values $log $names]
    set result {}
    foreach compare $compares {
        lassign $compare index time skew code warm
        foreach key {tref tfb tfbp tmuxr tmuxf vq vqe win early wup wdn} {
            set $key [dict get $values ${key}_$index]
        }
        set charge [lindex [offset::charges [list $vq $vqe] $capacitance] 0]
        lappend result [dict create warm $warm code $code programmed $skew skew [expr {$tfb - $tref}] \
            charge $charge mux_ref [expr {$tmuxr - $tref}] mux_fb [expr {$tmuxf - $tfbp}] \
            win [expr {$win > $vdd / 2}] early [expr {$early > $vdd / 2}] \
            pulse [expr {min($wup, $wdn)}]]
    }

    # a table of the compares beside the log, for reading by hand
    set table "warm code programmed_ps skew_ps charge_fC mux_ref_ps mux_fb_ps win early pulse_ps\n"
    foreach compare $result {
        dict with compare {
            append table [format "%d %d %.1f %.2f %.4f %.2f %.2f %d %d %.1f\n" $warm $code [expr {$programmed * 1e12}] \
                [expr {$skew * 1e12}] [expr {$charge * 1e15}] [expr {$mux_ref * 1e12}] [expr {$mux_fb * 1e12}] \
                $win $early [expr {$pulse * 1e12}]]
        }
    }
    spice::write_file [file join [setting DIR] $name.txt] $table
    return $result
}

# The first compares after a code change settle the pump's inner nodes to a
# compare every reference cycle, and are dropped.
proc bench::used {compares} {
    set result {}
    foreach compare $compares {
        if {![dict get $compare warm]} {
            lappend result $compare
        }
    }
    return $result
}

proc bench::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc bench::picoseconds {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

# WINDOW SWEEP
# Untrimmed at mid window, over a wide sweep. It gives the window, a first zero
# and the delay that the source paths add, to centre the offset runs on. The
# offsets themselves come from the offset runs, so that the codes compared
# share one deck. Every deck opens with compares that are dropped, because the
# switched cascode gates of the pump feed charge into its bias lines and shift
# them for about 15 compares.

proc bench::window_run {} {
    variable window_skews
    variable start
    set slots [lrepeat $start {0 16 warm}]
    lappend slots {*}[lmap skew $window_skews {list $skew 16}]
    set compares [used [run window "window sweep, vctrl 0.9 V, code 16" 0.9 $slots]]
    set added [added $compares]
    set skews [lmap compare $compares {expr {[dict get $compare programmed] + $added}}]
    set edges [offset::window $skews [lmap compare $compares {dict get $compare win}]]
    # the zero from the inner sweep alone, where the charge is linear in the skew
    set inner {}
    set charges {}
    foreach compare $compares skew $skews {
        if {abs([dict get $compare programmed]) <= 400e-12 + 1e-15} {
            lappend inner $skew
            lappend charges [dict get $compare charge]
        }
    }
    set zero [offset::zero_skew $inner $charges]
    # early is set while fb leads, so it must clear exactly once over the sweep
    set early [offset::clears_at $skews [lmap compare $compares {dict get $compare early}]]
    return [dict create edges $edges zero $zero early $early added $added mux [mux_skew $compares] pulse [pulse $compares]]
}

# OFFSET RUNS
# One deck a control voltage, the codes one after another around the centre.

# fine: further steps (ps around the centre) at the last code alone, whose
# compares also give the skew at which early clears (the result's early).
proc bench::offset_run {level codes centre {steps {}} {fine {}}} {
    variable start
    if {$steps eq {}} {
        set steps $::bench::steps
    }
    variable warm
    set slots [lrepeat $start [list $centre [lindex $codes 0] warm]]
    foreach code $codes {
        lappend slots {*}[lrepeat $warm [list $centre $code warm]]
        lappend slots {*}[lmap step $steps {list [expr {$centre + $step * 1e-12}] $code}]
    }
    lappend slots {*}[lmap step $fine {list [expr {$centre + $step * 1e-12}] [lindex $codes end]}]
    set name offset_[string map {. p} $level]
    set compares [used [run $name "vctrl $level V, codes $codes" $level $slots]]
    set added [added $compares]
    set zeros {}
    set points {}
    foreach code $codes {
        set skews {}
        set charges {}
        foreach compare $compares {
            if {[dict get $compare code] == $code} {
                lappend skews [expr {[dict get $compare programmed] + $added}]
                lappend charges [dict get $compare charge]
            }
        }
        dict set zeros $code [offset::zero_skew $skews $charges]
        dict set points $code [list $skews $charges]
    }
    set result [dict create zeros $zeros points $points mux [mux_skew $compares] pulse [pulse $compares]]
    if {[llength $fine]} {
        set skews {}
        set flags {}
        foreach compare $compares {
            if {[dict get $compare code] == [lindex $codes end]} {
                lappend skews [expr {[dict get $compare programmed] + $added}]
                lappend flags [dict get $compare early]
            }
        }
        dict set result early [offset::clears_at $skews $flags]
    }
    return $result
}

# Skews at the PFD are the programmed ones plus the mean delay that the source
# paths add, to keep the crossing scatter of single compares out of the zero.
proc bench::added {compares} {
    return [mean [lmap compare $compares {expr {[dict get $compare skew] - [dict get $compare programmed]}}]]
}

proc bench::mux_skew {compares} {
    return [expr {[mean [lmap compare $compares {dict get $compare mux_fb}]] - [mean [lmap compare $compares {dict get $compare mux_ref}]]}]
}

proc bench::pulse {compares} {
    return [tcl::mathfunc::min {*}[lmap compare $compares {dict get $compare pulse}]]
}

# MAIN

proc bench::main {} {
    variable levels
    variable codes
    file mkdir [setting DIR]
    set window [window_run]
    set centre [expr {[dict get $window zero] - [dict get $window added]}]

    set offsets {}
    set lines {}
    set pulses [list [dict get $window pulse]]
    set muxes [list [dict get $window mux]]
    foreach level $levels {
        set result [offset_run $level $codes $centre]
        set mux [dict get $result mux]
        lappend pulses [dict get $result pulse]
        lappend muxes $mux
        dict for {code zero} [dict get $result zeros] {
            dict set offsets $level $code [expr {$zero + $mux}]
        }
        set tag [string map {. p} $level]
        foreach code $codes {
            lappend lines "offset_v${tag}_c${code}_ps = [picoseconds [dict get $offsets $level $code]]"
        }
    }
    set figures [offset::figures $offsets [dict get $window edges]]
    lassign [dict get $window edges] low high

    puts "offset_ps = [picoseconds [dict get $figures offset]]"
    puts "window_ps = [picoseconds [dict get $figures window]]"
    puts "window_ratio = [format %.3f [dict get $figures window_ratio]]"
    puts "trim_ratio = [format %.3f [dict get $figures trim_ratio]]"
    puts "trim_step_ps = [picoseconds [dict get $figures trim_step]]"
    puts "window_low_ps = [picoseconds $low]"
    puts "window_high_ps = [picoseconds $high]"
    puts "pulse_ps = [picoseconds [tcl::mathfunc::min {*}$pulses]]"
    puts "mux_skew_ps = [picoseconds [mean $muxes]]"
    puts "early_ps = [picoseconds [dict get $window early]]"
    # what the lock detector sees: the window edges from the untrimmed zero
    set zero [dict get $window zero]
    puts "window_margin_ps = [picoseconds [expr {min($high - $zero, $zero - $low)}]]"
    puts [join $lines \n]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch bench::main message]} {
        puts stderr $message
        exit 1
    }
}
