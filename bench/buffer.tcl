source [file join [file dirname [info script]] .. tcl measure.tcl]

namespace eval buffer {
    variable runs {clk_b0 clk_b1 clk_b2 clk_b3 clk_b4 clk_b5 clk_b6 clk_b7 clk_f800}
    variable least_cycles 10
}

# Only the second half of a run is used, after the ring has started and the
# controls have settled.
proc buffer::duty_of {table name level} {
    variable least_cycles
    set times [measure::column $table time]
    set values [measure::column $table $name]
    set start [expr {([lindex $times 0] + [lindex $times end]) / 2.0}]

    set rises {}
    foreach time [measure::crossings $times $values $level rise] {
        if {$time >= $start} {
            lappend rises $time
        }
    }
    if {[llength $rises] < $least_cycles + 1} {
        error "buffer: $name has [llength $rises] rises in the second half of the run, needs [expr {$least_cycles + 1}]"
    }
    set falls {}
    foreach time [measure::crossings $times $values $level fall] {
        if {$time > [lindex $rises 0]} {
            lappend falls $time
        }
    }
    return [measure::duty $rises $falls]
}

# Returns the largest |duty - 50| of clk_out and the largest change of duty
# from fb to clk_out, over every run, each in percent, then the duties of
# each run.
proc buffer::duty_errors {folder vdd} {
    variable runs
    set level [expr {$vdd / 2.0}]
    set worst_output {}
    set worst_added {}
    set duties {}
    foreach run $runs {
        set table [measure::read_table [file join $folder $run.txt]]
        set output [duty_of $table v(clk_out) $level]
        set input [duty_of $table v(fb) $level]
        dict set duties $run [list $input $output]
        set error [expr {abs($output - 50.0)}]
        set added [expr {abs($output - $input)}]
        if {$worst_output eq {} || $error > $worst_output} {
            set worst_output $error
        }
        if {$worst_added eq {} || $added > $worst_added} {
            set worst_added $added
        }
    }
    return [list $worst_output $worst_added $duties]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            puts stderr "buffer: $name is not set"
            exit 1
        }
    }
    lassign [buffer::duty_errors $env(SIGNOFF_DIR) [measure::to_double buffer vdd $env(SIGNOFF_VDD)]] output added duties
    dict for {run pair} $duties {
        puts [format "%s: fb duty %.2f %%, clk_out duty %.2f %%" $run {*}$pair]
    }
    puts [format "duty_error_pct = %.3f" $output]
    puts [format "buffer_duty_added_pct = %.3f" $added]
}
