namespace eval jitter_budget_test {
    variable script [file join $::repository model jitter_budget.py]
    variable base [file join $::cases jitter_budget_white.txt]
}

# Runs the budget on a file and returns its figures as a dict.
proc jitter_budget_test::run {path args} {
    variable script
    set text [exec python3 $script $path {*}$args 2>@1]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The base case with some lines replaced, in a file of its own.
proc jitter_budget_test::variant {tag changes} {
    variable base
    set channel [open $base r]
    set text [read $channel]
    close $channel
    dict for {name value} $changes {
        regsub -line "^$name = .*\$" $text "$name = $value" text
    }
    set path [file join /tmp jitter_budget_test_[pid]_${tag}.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc jitter_budget_test::figure {changes name} {
    set path [variant [join [dict values $changes] _] $changes]
    set value [dict get [run $path] $name]
    file delete $path
    return $value
}

# KNOWN ANSWERS
# Per-edge runs of 2^17 reference cycles at N = 8 with the injected edge as the
# reference edge (the plan's Model section): white ring noise of sigma a
# period gives 1.39 sigma in the band with the loop open, 1.43 sigma at
# G = 0.22.

test jitter_budget_white_ring_open {
    set figures [jitter_budget_test::run $::jitter_budget_test::base]
    expect_close [dict get $figures ring_ps] 1.39 0.014
    expect_close [dict get $figures rj_ps] 1.39 0.014
    expect_close [dict get $figures share_ring_pct] 100 1e-9
    expect_close [dict get $figures share_bias_pct] 0 1e-9
}

test jitter_budget_white_ring_closed {
    expect_close [jitter_budget_test::figure {gain 0.22} ring_ps] 1.43 0.014
}

# 1/f ring noise: the loop removes the slow frequency error that injection
# leaves, so the loop-open figure over the closed one is 1.61, 1.72 and 1.87
# at G = 0.13, 0.22 and 0.42 in the plan's run. With a random phase and the
# PSD's own magnitude in each bin this model gives 1.58, 1.69 and 1.83; runs
# with Gaussian bins scatter 1.52 to 1.61 at G = 0.13 over four seeds, so the
# plan's figures are one draw of that scatter, and 3% is allowed.
test jitter_budget_flicker_ring {
    set open [jitter_budget_test::figure {ring_white 0 ring_flicker 1e-12} ring_ps]
    foreach gain {0.13 0.22 0.42} ratio {1.61 1.72 1.87} {
        set closed [jitter_budget_test::figure [list ring_white 0 ring_flicker 1e-12 gain $gain] ring_ps]
        expect_close [expr {$open / $closed}] $ratio [expr {0.03 * $ratio}]
    }
}

# A white reference reaches every output edge through injection, 0.881 of its
# own figure with the loop open (the hold of N edges), and the loop adds 6 to
# 19% over G = 0.13 to 0.42.
test jitter_budget_white_reference {
    set open [jitter_budget_test::figure {ring_white 0 reference_white 1e-12} reference_ps]
    expect_close $open 0.881 0.01
    foreach gain {0.13 0.42} ratio {1.06 1.19} {
        set closed [jitter_budget_test::figure [list ring_white 0 reference_white 1e-12 gain $gain] reference_ps]
        expect_close [expr {$closed / $open}] $ratio 0.015
    }
}

# Two sources add in power, each with its share.
test jitter_budget_two_sources {
    set figures [jitter_budget_test::run [jitter_budget_test::variant two {reference_white 1e-12}]]
    expect_close [dict get $figures rj_ps] [expr {hypot(1.384, 0.881)}] 0.02
    expect_close [dict get $figures share_ring_pct] [expr {100 * 1.384 ** 2 / (1.384 ** 2 + 0.881 ** 2)}] 1.0
    expect_close [expr {[dict get $figures share_ring_pct] + [dict get $figures share_reference_pct]}] 100 0.02
}

# A white reference of 1 ps a reference edge: S_x = 2 sigma^2 / f_ref below
# the hold's roll-off, so L = 10 log10((2 pi 800 MHz)^2 S_x / 2) = -126.0 dBc/Hz
# from 1 to 10 MHz.
test jitter_budget_phase_noise_table {
    set input [jitter_budget_test::variant psd {ring_white 0 reference_white 1e-12}]
    set table /tmp/jitter_budget_test_[pid]_psd.txt
    jitter_budget_test::run $input --psd $table
    set channel [open $table r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    expect_equal [lindex $lines 1] "frequency_hz ring bias reference pump total"
    set read 0
    foreach line [lrange $lines 2 end] {
        lassign $line frequency ring bias reference pump total
        if {$frequency > 1e6 && $frequency < 1e7} {
            expect_close $reference -126.0 0.3
            expect_close $total $reference 1e-3
            incr read
        }
    }
    expect_equal $read 10
}

# INPUTS THAT MUST FAIL

test jitter_budget_bad_inputs {
    foreach {name pattern} {
        jitter_budget_missing.txt *missing\ pump_flicker*
        jitter_budget_garbled.txt *ring_white\ is\ not\ a\ number*
        jitter_budget_twice.txt *bias_white\ is\ given\ twice*
        jitter_budget_unknown.txt *unknown\ name\ pump_flickr*
        jitter_budget_negative.txt *reference_white\ is\ negative*
        jitter_budget_unstable.txt *gain*outside*
        jitter_budget_ratio.txt *n\ must\ be*
        jitter_budget_nan.txt *ring_white\ is\ not\ finite*
        no_such_file.txt *cannot\ read*
    } {
        expect_error [list jitter_budget_test::run [file join $::cases $name]] $pattern
    }
}

test jitter_budget_all_zero {
    expect_error {jitter_budget_test::run [jitter_budget_test::variant zero {ring_white 0}]} *every\ source\ is\ zero*
}
