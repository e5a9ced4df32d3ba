source [file join $::repository bench jitter.tcl]

namespace eval test_jitter {}

# A table of ring copies whose fb is a trapezoid of the given period with
# linear edges of 100 ps, so that every crossing of half supply lies at an
# edge's middle. leads: copy -> list of {from lead}, the copy's crossings
# lying lead later than the unkicked ring's from the time from on.
proc test_jitter::table {period stop leads} {
    set step [expr {$period / 200.0}]
    set edge 100e-12
    set times {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
    }
    set table [dict create time $times]
    dict set table fb_ref [lmap time $times {level $time $period $edge}]
    dict for {name steps} $leads {
        set values {}
        foreach time $times {
            set lead 0.0
            foreach pair $steps {
                lassign $pair from value
                if {$time >= $from} {
                    set lead $value
                }
            }
            lappend values [level [expr {$time - $lead}] $period $edge]
        }
        dict set table fb_$name $values
    }
    return $table
}

# Trapezoid from 0 to 1.8 V, rising through half supply at 0.3 ns plus whole
# periods and falling half a period later.
proc test_jitter::level {time period edge} {
    set phase [expr {fmod($time - 0.3e-9 + $edge / 2.0 + 10 * $period, $period)}]
    if {$phase < $edge} {
        return [expr {1.8 * $phase / $edge}]
    }
    if {$phase < $period / 2.0} {
        return 1.8
    }
    if {$phase < $period / 2.0 + $edge} {
        return [expr {1.8 * (1.0 - ($phase - $period / 2.0) / $edge)}]
    }
    return 0.0
}

proc test_jitter::noise {white flicker {devices {}}} {
    set points {}
    for {set phase 0} {$phase < 20} {incr phase} {
        lappend points [dict create d1 [dict create white $white flicker $flicker devices $devices]]
    }
    return $points
}

# RING WITHOUT ITS BIAS

test jitter_ring_subckt_drops_the_bias {
    set text [spice::read_file [file join $::repository spice delay_line.spice]]
    set ring [jitter_bench::ring_subckt $text]
    expect_equal [lindex [split $ring \n] 0] ".subckt jitter_ring ref sel selb band2 band1 band0 mux d1 d2 fb vdd vss vbn vbp"
    expect_equal [regexp -line {^xbias\s} $ring] 0
    expect_equal [regexp -line {^xstage3 d2 fb vbn vbp } $ring] 1
    expect_equal [regexp -line {^CWd1 d1 vss 3f$} $ring] 1
}

test jitter_ring_subckt_bad_text {
    expect_error {jitter_bench::ring_subckt ".subckt other a b\n.ends"} {*defined 0 times*}
    set text ".subckt delay_line ref sel selb vctrl idl stop band2 band1 band0 mux d1 d2 fb vdd vss\nxbias a\nxbias b\n.ends"
    expect_error {jitter_bench::ring_subckt $text} {*2 bias instances*}
    set text ".subckt delay_line ref sel selb vctrl idl band2 band1 band0 mux d1 d2 fb vdd vss\nxbias a\n.ends"
    expect_error {jitter_bench::ring_subckt $text} {*port stop appears 0 times*}
}

# KICKS

test jitter_kick_pwl_carries_the_charge {
    set text [jitter_bench::kick_pwl {1e-9 3e-9} {0.5e-15 -1e-15}]
    regexp {^pwl\((.*)\)$} $text -> body
    set points $body
    expect_equal [lrange $points end-1 end] {1 0}
    # trapezoid area of each pulse
    set area 0.0
    set charges {}
    foreach {t0 i0} [lrange $points 0 end-2] {t1 i1} [lrange $points 2 end] {
        if {$t1 eq {}} break
        set area [expr {$area + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        if {$i1 == 0 && $i0 != 0} {
            lappend charges $area
            set area 0.0
        }
    }
    expect_equal [llength $charges] 2
    expect_close [expr {[lindex $charges 0] * 1e15}] 0.5 1e-4
    expect_close [expr {[lindex $charges 1] * 1e15}] -1.0 1e-4
    # centred on its time
    expect_close [expr {([lindex $points 2] + [lindex $points 8]) / 2.0}] 1e-9 1e-15
}

test jitter_kick_pwl_bad_input {
    expect_error {jitter_bench::kick_pwl {1e-9 1.002e-9} {1e-15 1e-15}} {*overlaps*}
    expect_error {jitter_bench::kick_pwl {1e-9} {1e-15 1e-15}} {*values but*}
    expect_error {jitter_bench::kick_pwl {1e-9} {abc}} {*not a number*}
}

test jitter_schedule_and_split {
    set kinds [jitter_bench::schedule {3}]
    expect_equal [llength $kinds] 42
    expect_equal [lrange $kinds 0 1] {{0 1} {0 -1}}
    expect_equal [lrange $kinds 6 9] {{3 1} {3 -1} {3 2} {3 -2}}
    set parts [jitter_bench::split_schedule $kinds 3]
    expect_equal [llength $parts] 3
    expect_equal [concat {*}$parts] $kinds
    expect_equal [lmap part $parts {llength $part}] {14 14 14}
    # the kicks of a phase stay in one copy
    set parts [jitter_bench::split_schedule [jitter_bench::schedule {6 13}] 3]
    expect_equal [concat {*}$parts] [jitter_bench::schedule {6 13}]
    expect_equal [lmap part $parts {llength $part}] {16 16 12}
    foreach part $parts {
        expect_equal [expr {[llength $part] % 2}] 0
    }
    expect_equal [lindex $parts 0 end] {6 -2}
    expect_equal [jitter_bench::split_schedule {} 3] {}
}

test jitter_checked_phases_beside_crossings {
    # 1 ns period, 50 ps a phase: a crossing at 0.33 ns lies in phase 6
    expect_equal [jitter_bench::checked_phases {1.33e-9 1.81e-9} {1e-9 2e-9} 1e-9] {5 6 15 16}
    # a crossing in phase 0 brings phase 19
    expect_equal [jitter_bench::checked_phases {2.01e-9} {1e-9 2e-9} 1e-9] {0 19}
    expect_equal [jitter_bench::checked_phases {} {1e-9 2e-9} 1e-9] {}
    expect_error {jitter_bench::checked_phases {1.3e-9} {} 1e-9} {*needs at least 1*}
}

test jitter_plan_places_the_kicks {
    set copies [list [dict create name a node d1 kinds {{0 1} {0 -1} {10 2}}]]
    lassign [jitter_bench::plan 5e-9 1e-9 $copies] planned stop
    set kicks [dict get [lindex $planned 0] kicks]
    expect_close [lindex $kicks 0 0] 5e-9 1e-18
    expect_close [lindex $kicks 1 0] 7e-9 1e-18
    expect_close [lindex $kicks 2 0] 9.5e-9 1e-18
    expect_close [expr {[lindex $kicks 2 1] / [jitter_bench::charge d1]}] 2 1e-12
    expect_equal [lrange [lindex $kicks 1] 2 3] {0 -1}
    expect_close $stop [expr {5e-9 + 7.5e-9}] 1e-18
    expect_error {jitter_bench::plan 5e-9 1e-9 [list [dict create name a node d1 kinds {}]]} {*no kick*}
}

# SHIFTS

test jitter_shifts_known_answer {
    set period 1e-9
    # kicks at 2.4 and 4.1 ns: +3 ps, then -5 ps (lead +3 then -2 ps)
    set table [test_jitter::table $period 8e-9 {a {{2.5e-9 3e-12} {4.2e-9 -2e-12}}}]
    set times [dict get $table time]
    set reference [jitter_bench::copy_crossings $table ref 0.9]
    set kicked [jitter_bench::copy_crossings $table a 0.9]
    set found [jitter_bench::shifts {2.4e-9 4.1e-9} $reference $kicked $period 8e-9]
    expect_equal [llength $found] 2
    expect_close [expr {[lindex $found 0] * 1e12}] 3.0 0.01
    expect_close [expr {[lindex $found 1] * 1e12}] -5.0 0.01
}

test jitter_shifts_ignore_the_settling {
    set period 1e-9
    # the lead overshoots to 9 ps right after the kick and settles at 3 ps
    # before the first crossing that is read
    set table [test_jitter::table $period 8e-9 {a {{2.45e-9 9e-12} {3.0e-9 3e-12}}}]
    set found [jitter_bench::shifts {2.4e-9} [jitter_bench::copy_crossings $table ref 0.9] \
        [jitter_bench::copy_crossings $table a 0.9] $period 8e-9]
    expect_close [expr {[lindex $found 0] * 1e12}] 3.0 0.01
}

test jitter_shifts_bad_input {
    set period 1e-9
    set table [test_jitter::table $period 8e-9 {a {{2.5e-9 3e-12}}}]
    set reference [jitter_bench::copy_crossings $table ref 0.9]
    set kicked [jitter_bench::copy_crossings $table a 0.9]
    # the run may end between the two copies' last crossings, but not earlier
    set found [jitter_bench::shifts {2.4e-9} $reference [lrange $kicked 0 end-1] $period 8e-9]
    expect_close [expr {[lindex $found 0] * 1e12}] 3.0 0.01
    expect_error {jitter_bench::shifts {2.4e-9} $reference [lrange $kicked 0 end-2] $period 8e-9} {*crossings but*}
    # a crossing missing inside the run
    expect_error {jitter_bench::shifts {2.4e-9} $reference [lreplace $kicked 2 2] $period 8e-9} {*no longer pair*}
    # no crossing after the kick's settling
    expect_error {jitter_bench::shifts {2.4e-9} $reference $kicked $period 3.5e-9} {*no crossing between*}
    expect_error {jitter_bench::shifts {2.4e-9} $reference [lreplace $kicked 3 3 x] $period 8e-9} {*not a number*}
    expect_error {jitter_bench::shifts {} $reference $kicked $period 8e-9} {*needs at least 1*}
    # copies that no longer pair
    expect_error {jitter_bench::shifts {2.4e-9} $reference [lmap time $kicked {expr {$time + 0.3e-9}}] $period 8e-9} \
        {*no longer pair*}
}

test jitter_read_kicks_from_a_table {
    set period 1e-9
    set table [test_jitter::table $period 12e-9 {a {{2.5e-9 2e-12} {4.5e-9 0.5e-12}} b {{2.5e-9 -1e-12}}}]
    set charge [jitter_bench::charge d1]
    set copies [list \
        [dict create name a node d1 kicks [list [list 2.3e-9 $charge 0 1] [list 4.3e-9 [expr {-$charge}] 0 -1]]] \
        [dict create name b node d2 kicks [list [list 2.3e-9 $charge 0 1]]]]
    lassign [jitter_bench::read_kicks $table $copies $period 12e-9 1.8] readings error
    expect_equal [llength $readings] 3
    expect_equal [lrange [lindex $readings 0] 0 2] {d1 0 1}
    expect_close [expr {[lindex $readings 0 3] * 1e12}] 2.0 0.01
    expect_close [expr {[lindex $readings 1 3] * 1e12}] -1.5 0.01
    expect_equal [lrange [lindex $readings 2] 0 2] {d2 0 1}
    expect_close [expr {[lindex $readings 2 3] * 1e12}] -1.0 0.01
    # the rises lie at 0.3 ns, so a kick at 2.3 ns sits exactly on phase 0
    expect_close $error 0.0 1e-15
}

test jitter_read_kicks_bad_table {
    set period 1e-9
    set table [test_jitter::table $period 12e-9 {a {{2.5e-9 2e-12}}}]
    set copies [list [dict create name a node d1 kicks [list [list 2.3e-9 1e-15 0 1]]]]
    # a missing vector
    expect_error {jitter_bench::read_kicks [dict remove $table fb_a] $copies $period 12e-9 1.8} {*no column fb_a*}
    expect_error {jitter_bench::read_kicks [dict remove $table fb_ref] $copies $period 12e-9 1.8} {*no column fb_ref*}
    # a kick off its phase by a quarter of a phase step
    set late [list [dict create name a node d1 kicks [list [list 2.32e-9 1e-15 0 1]]]]
    expect_error {jitter_bench::read_kicks $table $late $period 12e-9 1.8} {*off its phase*}
    # too few crossings in a table file
    expect_error {jitter_bench::read_kicks [measure::read_table [file join $::cases jitter_kick_short.txt]] \
        $copies $period 12e-9 1.8} {*no crossing between*}
    expect_error {measure::read_table [file join $::cases nonnumeric.txt]} {*not a number*}
}

# GAMMA

test jitter_gammas_from_pairs {
    set q [jitter_bench::charge d1]
    set readings {}
    for {set phase 0} {$phase < 20} {incr phase} {
        lappend readings [list d1 $phase 1 [expr {$phase * 1e-13}]] [list d1 $phase -1 [expr {-$phase * 0.8e-13}]]
    }
    lappend readings [list d1 5 2 1.1e-12]
    lassign [jitter_bench::gammas $readings d1] gamma signs doubles
    expect_close [expr {[lindex [dict get $gamma d1] 5] * $q}] [expr {(5e-13 + 4e-13) / 2.0}] 1e-20
    expect_close [lindex [dict get $gamma d1] 0] 0.0 1e-9
    expect_equal [llength $signs] 20
    expect_equal [llength $doubles] 1
    expect_close [lindex $doubles 0 1] 1.1e-12 1e-20
}

test jitter_gammas_bad_readings {
    set readings {}
    for {set phase 0} {$phase < 20} {incr phase} {
        lappend readings [list d1 $phase 1 1e-12]
    }
    expect_error {jitter_bench::gammas $readings d1} {*no kick of -1 q at phase 0*}
    lappend readings [list d1 3 1 2e-12]
    expect_error {jitter_bench::gammas $readings d1} {*two kicks*}
    expect_error {jitter_bench::gammas {{d1 0 1}} d1} {*not {node phase multiple shift}*}
    expect_error {jitter_bench::gammas {{d1 0 1 abc}} d1} {*not a number*}
    set unknown {}
    for {set phase 0} {$phase < 20} {incr phase} {
        lappend unknown [list d9 $phase 1 1e-12] [list d9 $phase -1 -1e-12]
    }
    expect_error {jitter_bench::gammas $unknown d9} {*no kick charge for node d9*}
}

# SIGN AND LINEARITY

test jitter_sign_figure {
    expect_equal [jitter_bench::sign_figure {{2e-12 -2.1e-12} {-1e-12 0.9e-12}} 0.02] {1 2}
    # one pair moving the same way, in either order
    expect_equal [jitter_bench::sign_figure {{2e-12 -2.1e-12} {1e-12 0.9e-12}} 0.02] {0 2}
    expect_equal [jitter_bench::sign_figure {{1e-12 0.9e-12} {2e-12 -2.1e-12}} 0.02] {0 2}
    # below the floor a kick has no sign
    expect_equal [jitter_bench::sign_figure {{2e-12 -2.1e-12} {1e-14 1e-14}} 0.02] {1 1}
    expect_error {jitter_bench::sign_figure {{0 0}} 0.02} {*no kick moved*}
    expect_error {jitter_bench::sign_figure {{1e-12}} 0.02} {*not a {plus minus} pair*}
    expect_error {jitter_bench::sign_figure {{1e-12 x}} 0.02} {*not a number*}
}

test jitter_linearity_worst_in_both_orders {
    expect_close [jitter_bench::linearity_pct {{1e-12 2e-12}}] 0.0 1e-9
    expect_close [jitter_bench::linearity_pct {{1e-12 2.02e-12} {-2e-12 -3.6e-12}}] 10.0 1e-9
    expect_close [jitter_bench::linearity_pct {{-2e-12 -3.6e-12} {1e-12 2.02e-12}}] 10.0 1e-9
    # a doubled kick that moves the edge the wrong way is far from linear
    expect_close [jitter_bench::linearity_pct {{1e-12 -2e-12}}] 200.0 1e-9
    expect_error {jitter_bench::linearity_pct {}} {*no kick ran with 2q*}
    expect_error {jitter_bench::linearity_pct {{0 1e-12}}} {*exactly zero*}
    expect_error {jitter_bench::linearity_pct {{1e-12 abc}}} {*not a number*}
}

test jitter_isf_figures {
    set shape [jitter_bench::isf_figures {1 3 -1 1}]
    expect_close [dict get $shape mean] 1.0 1e-12
    expect_close [dict get $shape spread] [expr {sqrt(2.0)}] 1e-12
    expect_close [dict get $shape peak] 3.0 1e-12
    expect_error {jitter_bench::isf_figures {1}} {*needs at least 2*}
}

# SUMS

test jitter_white_variance_known_answer {
    # constant Gamma and S: sigma^2 = Gamma^2 S T / 2 exactly
    set gamma 3e3
    set white 2e-24
    set period 1.25e-9
    set variance [jitter_bench::white_variance [dict create d1 [lrepeat 20 $gamma]] [test_jitter::noise $white 0] $period]
    set expected [expr {$gamma * $gamma * $white * $period / 2.0}]
    expect_close [expr {$variance / $expected}] 1.0 1e-9
    # Gamma at one phase alone: one twentieth
    set one [lreplace [lrepeat 20 0.0] 7 7 $gamma]
    set variance [jitter_bench::white_variance [dict create d1 $one] [test_jitter::noise $white 0] $period]
    expect_close [expr {$variance / $expected}] 0.05 1e-9
}

test jitter_flicker_known_answers {
    set gamma 3e3
    set flicker 4e-17
    set expected [expr {$gamma * $gamma * $flicker}]
    set constant [dict create d1 [lrepeat 20 $gamma]]
    expect_close [expr {[jitter_bench::flicker_sum $constant [test_jitter::noise 0 $flicker] 0] / $expected}] 1.0 1e-9
    # two devices of half the coefficient at every phase add as one
    set devices [dict create xstage1.xmn [dict create white 0 flicker [expr {$flicker / 2}]] \
        xstage1.xmp [dict create white 0 flicker [expr {$flicker / 2}]]]
    expect_close [expr {[jitter_bench::flicker_sum $constant [test_jitter::noise 0 $flicker $devices] 1] / $expected}] \
        1.0 1e-9
    # Gamma +g over the first half and -g over the second, one device each
    # half: the lumped source cancels, the devices do not
    set signed [dict create d1 [concat [lrepeat 10 $gamma] [lrepeat 10 [expr {-$gamma}]]]]
    set points {}
    for {set phase 0} {$phase < 20} {incr phase} {
        set device [expr {$phase < 10 ? "xstage1.xmn" : "xstage1.xmp"}]
        lappend points [dict create d1 [dict create white 0 flicker $flicker \
            devices [dict create $device [dict create white 0 flicker $flicker]]]]
    }
    expect_close [jitter_bench::flicker_sum $signed $points 0] 0.0 1e-30
    expect_close [expr {[jitter_bench::flicker_sum $signed $points 1] / $expected}] 0.5 1e-9
}

test jitter_sums_bad_noise {
    set gammas [dict create d1 [lrepeat 20 1e3]]
    expect_error {jitter_bench::white_variance $gammas [lrange [test_jitter::noise 1e-24 0] 0 18] 1e-9} {*19 phases*}
    expect_error {jitter_bench::white_variance [dict create d2 [lrepeat 20 1e3]] [test_jitter::noise 1e-24 0] 1e-9} \
        {*no white noise of d2*}
    expect_error {jitter_bench::white_variance $gammas [test_jitter::noise -1e-24 0] 1e-9} {*negative*}
    expect_error {jitter_bench::white_variance $gammas [test_jitter::noise nan 0] 1e-9} {*not a number*}
    expect_error {jitter_bench::white_variance [dict create d1 [lrepeat 19 1e3]] [test_jitter::noise 1e-24 0] 1e-9} \
        {*19 values*}
    expect_error {jitter_bench::flicker_sum $gammas [test_jitter::noise 0 -1e-17] 1} {*negative*}
    expect_error {jitter_bench::flicker_sum $gammas [test_jitter::noise 0 1e-17] 1} {*no device that gives it*}
}

# LOADS AND SENSITIVITY

test jitter_load_capacitance_known_answer {
    # a 20 fF load on a trapezoid node: i = C dv/dt
    set period 1e-9
    set times {}
    set volts {}
    set currents {}
    set step 2e-12
    for {set time 0.0} {$time <= 6e-9} {set time [expr {$time + $step}]} {
        lappend times $time
        set now [test_jitter::level $time $period 100e-12]
        set next [test_jitter::level [expr {$time + $step}] $period 100e-12]
        set before [test_jitter::level [expr {$time - $step}] $period 100e-12]
        lappend volts $now
        lappend currents [expr {20e-15 * ($next - $before) / (2 * $step)}]
    }
    expect_close [expr {[jitter_bench::load_capacitance $times $volts $currents 1.8 $period 1e-9] * 1e15}] 20.0 0.5
    set reversed [lmap current $currents {expr {-$current}}]
    expect_error {jitter_bench::load_capacitance $times $volts $reversed 1.8 $period 1e-9} {*not a capacitance*}
    set flat [lmap volt $volts {expr {0.5 + 0.2 * $volt}}]
    expect_error {jitter_bench::load_capacitance $times $flat $currents 1.8 $period 1e-9} {*edges after settling*}
    expect_error {jitter_bench::load_capacitance $times $volts [lrange $currents 1 end] 1.8 $period 1e-9} {*values but*}
}

test jitter_sensitivity_sign {
    # a ring slower with vbp up speeds up per volt of vbp down
    expect_close [jitter_bench::sensitivity 1.25e-9 1.26e-9 1.24e-9 5e-3] -1.6 1e-9
    expect_close [jitter_bench::sensitivity 1.25e-9 1.24e-9 1.26e-9 5e-3] 1.6 1e-9
    expect_error {jitter_bench::sensitivity 1.25e-9 0 1.24e-9 5e-3} {*positive*}
    expect_close [jitter_bench::mean_period {0 1 2 3.5 4.5} 1 2] 1.25 1e-12
    expect_error {jitter_bench::mean_period {0 1 2} 1 2} {*needs at least 4*}
}

# BUDGET

test jitter_budget_text_and_figures {
    set values [dict create n 8 reference_hz 1e8 gain 0.22 ring_white 1.2e-17 ring_flicker 3.4e-11 \
        bias_white 1e-16 bias_flicker 1e-12 reference_white 1e-13 reference_flicker 1e-30 pump_white 1e-13 \
        pump_flicker 1e-30]
    set text [jitter_bench::budget_text $values]
    expect_equal [llength [split [string trim $text] \n]] 11
    expect_equal [regexp -line {^gain = 2\.200000e-01$} $text] 1
    expect_error {jitter_bench::budget_text [dict remove $values pump_flicker]} {*no value of pump_flicker*}
    expect_error {jitter_bench::budget_text [dict set values extra 1]} {*unknown names: extra*}
    expect_error {jitter_bench::budget_text [dict set values gain x]} {*not a number*}

    set printed "estimate: model\nrj_ps = 3.1\nring_ps = 1.0\nbias_ps = 2.5\nreference_ps = 0.4\npump_ps = 0.3\nshare_ring_pct = 10.4\nshare_bias_pct = 65\nshare_reference_pct = 1.7\nshare_pump_pct = 0.9"
    set figures [jitter_bench::budget_figures $printed]
    expect_close [dict get $figures rj_ps] 3.1 1e-12
    expect_close [dict get $figures share_bias_pct] 65 1e-12
    expect_error {jitter_bench::budget_figures [string map {share_pump_pct share_other_pct} $printed]} {*no share_pump_pct*}
    expect_error {jitter_bench::budget_figures "$printed\nrj_ps = 3.2"} {*rj_ps twice*}
    expect_error {jitter_bench::budget_figures [string map {3.1 nan} $printed]} {*not a number*}
}
