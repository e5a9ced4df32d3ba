source [file join $::repository tcl jitter_noise.tcl]

namespace eval test_jitter_noise {}

# A sweep of 10 points a decade from 1 kHz to 1 GHz.
proc test_jitter_noise::sweep {} {
    set result {}
    for {set index 0} {$index <= 60} {incr index} {
        lappend result [expr {1e3 * pow(10, $index / 10.0)}]
    }
    return $result
}

proc test_jitter_noise::spectrum {white flicker} {
    return [lmap frequency [sweep] {expr {$white + $flicker / $frequency}}]
}

proc test_jitter_noise::case {name} {
    return [file join $::cases $name]
}

# FIT

test jitter_noise_fit_known_white_and_flicker {
    set fit [jitter_noise::fit [test_jitter_noise::sweep] [test_jitter_noise::spectrum 3e-23 2e-16]]
    expect_close [expr {[dict get $fit white] / 3e-23}] 1.0 1e-6
    expect_close [expr {[dict get $fit flicker] / 2e-16}] 1.0 1e-6
    # a corner far below the band and one above its top
    set fit [jitter_noise::fit [test_jitter_noise::sweep] [test_jitter_noise::spectrum 4e-17 4e-14]]
    expect_close [expr {[dict get $fit white] / 4e-17}] 1.0 1e-6
    expect_close [expr {[dict get $fit flicker] / 4e-14}] 1.0 1e-6
    set fit [jitter_noise::fit [test_jitter_noise::sweep] [test_jitter_noise::spectrum 1e-23 1e-14]]
    expect_close [expr {[dict get $fit white] / 1e-23}] 1.0 1e-6
    expect_close [expr {[dict get $fit flicker] / 1e-14}] 1.0 1e-6
}

test jitter_noise_fit_parts_alone {
    set fit [jitter_noise::fit [test_jitter_noise::sweep] [test_jitter_noise::spectrum 5e-23 0]]
    expect_close [expr {[dict get $fit white] / 5e-23}] 1.0 1e-9
    expect_equal [dict get $fit flicker] 0.0
    set fit [jitter_noise::fit [test_jitter_noise::sweep] [test_jitter_noise::spectrum 0 7e-18]]
    expect_equal [dict get $fit white] 0.0
    expect_close [expr {[dict get $fit flicker] / 7e-18}] 1.0 1e-9
}

test jitter_noise_fit_keeps_the_parts_apart {
    # twice the floor moves white alone, twice the 1/f part moves flicker alone
    set base [jitter_noise::fit [test_jitter_noise::sweep] [test_jitter_noise::spectrum 3e-23 2e-16]]
    set doubled [jitter_noise::fit [test_jitter_noise::sweep] [test_jitter_noise::spectrum 6e-23 2e-16]]
    expect_close [expr {[dict get $doubled white] / [dict get $base white]}] 2.0 1e-6
    expect_close [expr {[dict get $doubled flicker] / [dict get $base flicker]}] 1.0 1e-6
    set doubled [jitter_noise::fit [test_jitter_noise::sweep] [test_jitter_noise::spectrum 3e-23 4e-16]]
    expect_close [expr {[dict get $doubled white] / [dict get $base white]}] 1.0 1e-6
    expect_close [expr {[dict get $doubled flicker] / [dict get $base flicker]}] 2.0 1e-6
}

test jitter_noise_fit_refuses_bad_spectra {
    set sweep [test_jitter_noise::sweep]
    set good [test_jitter_noise::spectrum 3e-23 2e-16]
    expect_error {jitter_noise::fit $sweep [lreplace $good 20 20 -1e-25]} {*negative density*}
    expect_error {jitter_noise::fit $sweep [lreplace $good 20 20 nan]} {*not a number*}
    expect_error {jitter_noise::fit $sweep [lrange $good 1 end]} {*values*}
    expect_error {jitter_noise::fit {} {}} {*}
    # the band must be swept from 10 kHz to 50 MHz
    expect_error {jitter_noise::fit [lrange $sweep 0 45] [lrange $good 0 45]} {*does not cover*}
    expect_error {jitter_noise::fit [lrange $sweep 11 end] [lrange $good 11 end]} {*does not cover*}
    # a spectrum that rises with frequency has no 1/f part
    set rising [lmap frequency $sweep {expr {1e-23 * (1 + $frequency / 1e6)}}]
    expect_error {jitter_noise::fit $sweep $rising} {*rises*}
    # one that falls as 1/f^2 leaves a negative floor
    set steep [lmap frequency $sweep {expr {1e-8 / ($frequency * $frequency)}}]
    expect_error {jitter_noise::fit $sweep $steep} {*faster than 1/f*}
}

# INTEGRAL

test jitter_noise_integrate_known_answers {
    set sweep [test_jitter_noise::sweep]
    expect_close [expr {[jitter_noise::integrate $sweep [test_jitter_noise::spectrum 2e-20 0]] / (2e-20 * (1e9 - 1e3))}] 1.0 1e-9
    expect_close [expr {[jitter_noise::integrate $sweep [test_jitter_noise::spectrum 0 3e-16]] / (3e-16 * log(1e6))}] 1.0 1e-9
    # a single pole, 1/(1 + (f/fp)^2), integrates to fp atan(f/fp)
    set pole 1e7
    set values [lmap frequency $sweep {expr {1.0 / (1 + ($frequency / $pole) ** 2)}}]
    set exact [expr {$pole * (atan(1e9 / $pole) - atan(1e3 / $pole))}]
    expect_close [expr {[jitter_noise::integrate $sweep $values] / $exact}] 1.0 0.01
    expect_error {jitter_noise::integrate {1e3 1e4} {1e-20 -1e-20}} {*negative*}
    expect_error {jitter_noise::integrate {1e4 1e3} {1e-20 1e-20}} {*increasing*}
}

# UNITS

test jitter_noise_pump_times_known_answers {
    # 8e-24 A^2/Hz over 0.4 ns is 4e-17 C rms, 2 ps at 20 uA
    set times [jitter_noise::pump_times 8e-24 1e-18 20e-6 0.4e-9]
    expect_close [expr {[dict get $times white] / 2e-12}] 1.0 1e-9
    # K t^2 / I^2 = 1e-18 * 1.6e-19 / 4e-10
    expect_close [expr {[dict get $times flicker] / 4e-28}] 1.0 1e-9
    # twice the on time is sqrt(2) in white and 4 in flicker
    set longer [jitter_noise::pump_times 8e-24 1e-18 20e-6 0.8e-9]
    expect_close [expr {[dict get $longer white] / [dict get $times white]}] [expr {sqrt(2)}] 1e-9
    expect_close [expr {[dict get $longer flicker] / [dict get $times flicker]}] 4.0 1e-9
    expect_error {jitter_noise::pump_times 8e-24 1e-18 0 0.4e-9} {*positive*}
    expect_error {jitter_noise::pump_times -8e-24 1e-18 20e-6 0.4e-9} {*negative*}
    expect_error {jitter_noise::pump_times nan 1e-18 20e-6 0.4e-9} {*not a number*}
}

test jitter_noise_overlap_in_both_orders {
    # from the later rise to the earlier fall, whichever pulse leads
    expect_close [jitter_noise::overlap 1.00e-9 1.40e-9 1.05e-9 1.42e-9] 0.35e-9 1e-18
    expect_close [jitter_noise::overlap 1.05e-9 1.42e-9 1.00e-9 1.40e-9] 0.35e-9 1e-18
    expect_close [jitter_noise::overlap 1.00e-9 1.45e-9 1.05e-9 1.30e-9] 0.25e-9 1e-18
    expect_close [jitter_noise::overlap 1.05e-9 1.30e-9 1.00e-9 1.45e-9] 0.25e-9 1e-18
    expect_error {jitter_noise::overlap 1.0e-9 1.2e-9 1.3e-9 1.5e-9} {*do not overlap*}
    expect_error {jitter_noise::overlap 1.3e-9 1.5e-9 1.0e-9 1.2e-9} {*do not overlap*}
    expect_error {jitter_noise::overlap 1.0e-9 nan 1.3e-9 1.5e-9} {*not a number*}
}

test jitter_noise_reference_times_known_answers {
    # 1 mV rms on a 10 V/ns edge is 0.1 ps
    set times [jitter_noise::reference_times 1e-6 1e-6 1e10]
    expect_close [expr {[dict get $times white] / 1e-13}] 1.0 1e-9
    expect_close [expr {[dict get $times flicker] / 1e-26}] 1.0 1e-9
    set steeper [jitter_noise::reference_times 1e-6 1e-6 2e10]
    expect_close [expr {[dict get $steeper white] / [dict get $times white]}] 0.5 1e-9
    expect_close [expr {[dict get $steeper flicker] / [dict get $times flicker]}] 0.25 1e-9
    expect_error {jitter_noise::reference_times 1e-6 1e-6 -1e10} {*not positive*}
    expect_error {jitter_noise::reference_times 1e-6 -1e-6 1e10} {*negative*}
}

# NOISE PLOTS

test jitter_noise_plot_reads_and_splits_by_device {
    set plot [jitter_noise::read_raw [test_jitter_noise::case jitter_noise_plot.raw]]
    expect_equal [llength [dict get $plot frequency]] 9
    expect_close [lindex [dict get $plot onoise_spectrum] 1] 2e-23 1e-35
    set spectrum [jitter_noise::spectra test $plot]
    expect_close [expr {[dict get $spectrum white] / 1e-23}] 1.0 1e-9
    expect_close [expr {[dict get $spectrum flicker] / 1e-19}] 1.0 1e-9
    set device [dict get $spectrum devices xstage1.xmn]
    expect_equal [dict get $device type] nfet
    expect_close [expr {[dict get $device white] / 1e-23}] 1.0 1e-9
    expect_close [expr {[dict get $device flicker] / 1e-19}] 1.0 1e-9
}

test jitter_noise_plot_refuses_bad_files {
    expect_error {jitter_noise::read_raw [test_jitter_noise::case jitter_noise_plot_missing.raw]} {*no file*}
    expect_error {jitter_noise::read_raw [test_jitter_noise::case jitter_noise_plot_nan.raw]} {*not a number*}
    expect_error {jitter_noise::read_raw [test_jitter_noise::case jitter_noise_plot_short.raw]} {*does not hold 9 points*}
    expect_error {jitter_noise::read_raw [test_jitter_noise::case jitter_noise_plot_garbled.raw]} {*garbled*}
    expect_error {jitter_noise::read_raw [test_jitter_noise::case jitter_noise_plot_ac.raw]} {*not a noise spectrum*}
    expect_error {jitter_noise::read_raw [test_jitter_noise::case empty.txt]} {*no Plotname*}
    set plot [jitter_noise::read_raw [test_jitter_noise::case jitter_noise_plot_negative.raw]]
    expect_error {jitter_noise::spectra test $plot} {*negative*}
    set plot [jitter_noise::read_raw [test_jitter_noise::case jitter_noise_plot.raw]]
    expect_error {jitter_noise::spectra test [dict remove $plot onoise_spectrum]} {*no vector onoise_spectrum*}
}

# LOGS

test jitter_noise_log_values {
    set log "vbn_mid = 6.9e-01\nvbp_mid = 1.12e+00\n"
    expect_close [dict get [jitter_noise::values test $log {vbn_mid vbp_mid}] vbp_mid] 1.12 1e-12
    expect_error {jitter_noise::values test $log {vbn_mid dvbn}} {jitter_noise::test: *no value of dvbn*}
    expect_error {jitter_noise::values test "vbn_mid = nan\n" vbn_mid} {*not a finite number*}
    expect_error {jitter_noise::values test "vbn_mid = 6.9e-0l\n" vbn_mid} {*not a finite number*}
}

# SET-UP AND POINTS

test jitter_noise_ring_points_are_checked {
    set setup [dict create header [test_jitter_noise::case jitter_noise_cells/header.spice] \
        netlist [test_jitter_noise::case jitter_noise_cells/cells.spice]]
    set folder [file join $::repository build jitter_noise_test]
    set good {mux 0 d1 1.8 d2 0 fb 1.8 xmux.nb 0}
    expect_error {jitter_noise::ring_nodes $setup $folder 1.8 2 0.7 1.1 {}} {*no points*}
    expect_error {jitter_noise::ring_nodes $setup $folder 1.8 2 0.7 1.1 [list $good {mux 0 d1 1.8}]} {*point 1 holds*}
    expect_error {jitter_noise::ring_nodes $setup $folder 1.8 2 0.7 1.1 {{mux 0 d1 1.8 xstage1.np 1}}} {*neither a ring node*}
    expect_error {jitter_noise::ring_nodes $setup $folder 1.8 2 0.7 1.1 {{mux 0 xmux.out 1}}} {*neither a ring node*}
    expect_error {jitter_noise::ring_nodes $setup $folder 1.8 2 0.7 1.1 {{mux 0 xmux.nc 1}}} {*neither a ring node*}
    expect_error {jitter_noise::ring_nodes $setup $folder 1.8 2 0.7 1.1 {{mux 2.5 d1 1.8}}} {*outside the rails*}
    expect_error {jitter_noise::ring_nodes $setup $folder 1.8 9 0.7 1.1 [list $good]} {*band must be*}
    expect_error {jitter_noise::ring_nodes $setup $folder 1.8 2 nan 1.1 [list $good]} {*not a number*}
    expect_error {jitter_noise::ring_nodes [dict create header nokit.spice netlist nokit.spice] $folder 1.8 2 0.7 1.1 [list $good]} {*no header file*}
    expect_error {jitter_noise::ring_nodes {header} $folder 1.8 2 0.7 1.1 [list $good]} {*not a dictionary*}
    expect_error {jitter_noise::bias_point $setup $folder 5 2 0.9} {*outside*}
}
