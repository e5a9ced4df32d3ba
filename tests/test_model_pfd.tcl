source [file join $::repository tcl offset.tcl]
source [file join $::repository tcl spice.tcl]

namespace eval test_model_pfd {
    variable folder [file join $::repository build tests model_pfd]
    variable period 10e-9
    variable first 20e-9
}

# PWL points of a signal that rises and falls at the given times, with 100 ps
# ramps centred on them.
proc test_model_pfd::pwl {edges vdd} {
    set points {0 0}
    foreach {rise fall} $edges {
        lappend points [format %.6e [expr {$rise - 50e-12}]] 0 [format %.6e [expr {$rise + 50e-12}]] $vdd \
            [format %.6e [expr {$fall - 50e-12}]] $vdd [format %.6e [expr {$fall + 50e-12}]] 0
    }
    return "pwl([join $points { }] 1 0)"
}

# The model's PFD and pump at code 16, one compare a reference cycle at each
# skew (fb after ref at the pins), with the given parameter lines. Returns one
# {skew early win charge} a compare, the charge into vctrl in coulombs.
proc test_model_pfd::run {name skews parameters} {
    variable folder
    variable period
    variable first
    if {[catch {exec sh -c "cd '$::repository' && make build/osdi/phemul.osdi" 2>@1} message]} {
        error "make build/osdi/phemul.osdi failed: $message"
    }
    file mkdir $folder
    set ref {}
    set fb {}
    set gate {}
    set measures {}
    set index 0
    foreach skew $skews {
        set time [expr {$first + $index * $period}]
        lappend ref $time [expr {$time + $period / 2}]
        lappend fb [expr {$time + $skew}] [expr {$time + $skew + 0.6e-9}]
        lappend gate [expr {$time - 1.2e-9}] [expr {$time + 1.2e-9}]
        set at [format %.6e [expr {$time + 5e-9}]]
        lappend measures "meas tran early_$index find v(early) at=$at" "meas tran win_$index find v(win) at=$at" \
            "meas tran q_$index integ i(vhold) from=[format %.6e [expr {$time - 2e-9}]] to=[format %.6e [expr {$time + 8e-9}]]"
        incr index
    }
    set lines [list "model PFD flags and charge against the skew" ".include $::repository/model/phemul.spice"]
    foreach line $parameters {
        lappend lines ".param $line"
    }
    lappend lines "Vdd vdd 0 1.8" "Vss vss 0 0" "Ven en 0 1.8" "Vhigh high 0 1.8" "Vlow low 0 0" \
        "Vref ref 0 [pwl $ref 1.8]" "Vfb fb 0 [pwl $fb 1.8]" "Vgate gate 0 [pwl $gate 1.8]" \
        "xpfd ref fb gate up upb dn dnb early win vdd vss phemul_pfd" \
        "xpump up upb dn dnb en high low low low low ipump vctrl vdd vss phemul_cpump" \
        "xbias en ipump idl vpre vdd vss phemul_bias" "Vidl idl 0 0.5" "Vhold vctrl 0 0.9" \
        .control "pre_osdi $::repository/build/osdi/phemul.osdi" "set num_threads=1" \
        [format "tran 2p %.6e 0 2p" [expr {$first + $index * $period}]] {*}$measures .endc .end
    set deck [file join $folder $name.spice]
    spice::write_file $deck [join $lines \n]\n
    set log [spice::run $deck]
    set result {}
    for {set k 0} {$k < $index} {incr k} {
        set values [spice::values $log [list early_$k win_$k q_$k]]
        lappend result [list [lindex $skews $k] [expr {[dict get $values early_$k] > 0.9}] \
            [expr {[dict get $values win_$k] > 0.9}] [dict get $values q_$k]]
    }
    return $result
}

# Skews around the early point and both window edges, 5 ps apart, and two
# beside the charge zero.
proc test_model_pfd::skews {early} {
    set result {15e-12 35e-12}
    foreach centre [list $early [expr {$early - 220e-12}] [expr {$early + 220e-12}]] {
        for {set step -4} {$step <= 4} {incr step} {
            lappend result [expr {$centre + $step * 5e-12}]
        }
    }
    return $result
}

proc test_model_pfd::check {compares early} {
    set skews [lmap compare $compares {lindex $compare 0}]
    expect_close [offset::clears_at $skews [lmap compare $compares {lindex $compare 1}]] $early 5e-12
    lassign [offset::window $skews [lmap compare $compares {lindex $compare 2}]] low high
    expect_close $low [expr {$early - 220e-12}] 5e-12
    expect_close $high [expr {$early + 220e-12}] 5e-12
    # the pump still balances near phemul_offset, 22.2 ps
    lassign [lrange $compares 0 1] before after
    expect_equal [expr {[lindex $before 3] < 0 && [lindex $after 3] > 0}] 1
}

# KNOWN ANSWERS

test model_pfd_flags_at_their_own_point {
    set early -40e-12
    set compares [test_model_pfd::run early_before [test_model_pfd::skews $early] \
        {phemul_offset=22.2p phemul_early_offset=-40p phemul_pfd_window=220p}]
    test_model_pfd::check $compares $early
}

test model_pfd_flags_after_the_zero {
    # a point on the other side of the charge zero moves the flags alone
    set early 70e-12
    set compares [test_model_pfd::run early_after [test_model_pfd::skews $early] \
        {phemul_offset=22.2p phemul_early_offset=70p phemul_pfd_window=220p}]
    test_model_pfd::check $compares $early
}
