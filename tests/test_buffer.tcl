source [file join $::repository bench buffer.tcl]

namespace eval test_buffer {
    variable count 0
    variable span 3.0625e-9     ;# time between en edges in the gate cases
}

# Trapezoid clock of the given duty, 1 ns period, 20 ps edges.
proc test_buffer::trapezoid {time duty} {
    set period 1e-9
    set edge 20e-12
    set phase [expr {fmod($time, $period)}]
    set high [expr {$duty / 100.0 * $period}]
    if {$phase < $edge} {
        return [expr {1.8 * $phase / $edge}]
    } elseif {$phase < $high} {
        return 1.8
    } elseif {$phase < $high + $edge} {
        return [expr {1.8 * (1.0 - ($phase - $high) / $edge)}]
    }
    return 0.0
}

proc test_buffer::write_clock {path output_duty input_duty {cycles 40}} {
    set channel [open $path w]
    puts $channel "time v(clk_out) v(fb)"
    set steps [expr {$cycles * 200}]
    for {set index 0} {$index <= $steps} {incr index} {
        set time [expr {$index * 5e-12 + 2.5e-12}]
        puts $channel [format "%.6e %.4f %.4f" $time [trapezoid $time $output_duty] [trapezoid $time $input_duty]]
    }
    close $channel
}

# One run file per band and one at 800 MHz, with the given clk_out and fb duties.
proc test_buffer::folder_with {duties {input_duties {}} {runs {}}} {
    if {$runs eq {}} {
        set runs $::buffer::runs
    }
    variable count
    set folder [file join $::repository build tests buffer [pid]_[incr count]]
    file delete -force $folder
    file mkdir $folder
    foreach run $runs duty $duties input $input_duties {
        if {$input eq {}} {
            set input $duty
        }
        write_clock [file join $folder $run.txt] $duty $input
    }
    return $folder
}

test buffer_duty_known_answer {
    set folder [test_buffer::folder_with {50 50 50 50 40 50 50 50 50}]
    lassign [buffer::duty_errors $folder 1.8 $::buffer::runs] output added
    expect_close $output 10.0 0.2
    set table [measure::read_table [file join $folder clk_b4.txt]]
    expect_close [buffer::duty_of $table v(clk_out) 0.9] 40.0 0.2
}

test buffer_duty_added_by_buffer {
    lassign [buffer::duty_errors [test_buffer::folder_with {50 50 50 50 50 50 50 50 50} {50 50 50 50 50 50 47 50 50}] 1.8 $::buffer::runs] output added
    expect_close $added 3.0 0.2
    expect_close $output 0.0 0.2
}

test buffer_duty_worst_last_and_first {
    lassign [buffer::duty_errors [test_buffer::folder_with {47 50 50 50 50 50 50 50 56}] 1.8 $::buffer::runs] first
    lassign [buffer::duty_errors [test_buffer::folder_with {56 50 50 50 50 50 50 50 47}] 1.8 $::buffer::runs] second
    expect_close $first 6.0 0.2
    expect_close $second 6.0 0.2
}

test buffer_missing_run_fails {
    set folder [test_buffer::folder_with {50 50 50 50 50 50 50 50 50}]
    file delete [file join $folder clk_b3.txt]
    expect_error {buffer::duty_errors $folder 1.8 $::buffer::runs} {measure::read_table:*}
}

test buffer_garbled_line_fails {
    set folder [test_buffer::folder_with {50 50 50 50 50 50 50 50 50}]
    set channel [open [file join $folder clk_b5.txt] a]
    puts $channel "1e-7 garbled 0"
    close $channel
    expect_error {buffer::duty_errors $folder 1.8 $::buffer::runs} {measure::*}
}

test buffer_too_few_cycles_fails {
    set folder [test_buffer::folder_with {50 50 50 50 50 50 50 50 50}]
    test_buffer::write_clock [file join $folder clk_f800.txt] 50 50 12
    expect_error {buffer::duty_errors $folder 1.8 $::buffer::runs} {buffer:*}
}

# MISMATCH SAMPLES

test buffer_runs_by_seed {
    expect_equal [buffer::runs_of {}] $::buffer::runs
    expect_equal [buffer::runs_of 5] {clk_b0 clk_b7}
    expect_error {buffer::runs_of x5} {buffer: seed*}
}

# Only the end bands are written, as in a sample, so the nominal list fails.
test buffer_sample_reads_end_bands {
    set folder [test_buffer::folder_with {53 46.5} {} {clk_b0 clk_b7}]
    lassign [buffer::duty_errors $folder 1.8 [buffer::runs_of 3]] output
    expect_close $output 3.5 0.2
    expect_error {buffer::duty_errors $folder 1.8 [buffer::runs_of {}]} {measure::read_table:*}
}

test buffer_sample_worst_band_either_end {
    lassign [buffer::duty_errors [test_buffer::folder_with {47 54} {} {clk_b0 clk_b7}] 1.8 [buffer::runs_of 1]] first
    lassign [buffer::duty_errors [test_buffer::folder_with {54 47} {} {clk_b0 clk_b7}] 1.8 [buffer::runs_of 1]] second
    expect_close $first 4.0 0.2
    expect_close $second 4.0 0.2
}

test buffer_sample_missing_band_fails {
    set folder [test_buffer::folder_with {50} {} {clk_b0}]
    expect_error {buffer::duty_errors $folder 1.8 [buffer::runs_of 2]} {measure::read_table:*}
}

# GATE

# en toggles every 3 1/16 periods of a 1 ns clock from 8 ns, as in the gate
# run. clk_out copies fb in each cycle whose en, sampled at the fb fall before
# it, is high. Each item of changes is {start stop level}: clk_out is forced
# to level over that time.
proc test_buffer::en_level {time} {
    variable span
    set first 8e-9
    set edge 30e-12
    if {$time < $first} {
        return 0.0
    }
    set index [expr {int(floor(($time - $first) / $span))}]
    set into [expr {$time - $first - $index * $span}]
    set ramp [expr {min($into / $edge, 1.0)}]
    if {$index >= 16} {
        return [expr {$index % 2 ? 1.8 * (1.0 - $ramp) : 0.0}]
    }
    return [expr {$index % 2 ? 1.8 * (1.0 - $ramp) : 1.8 * $ramp}]
}

proc test_buffer::write_gate {path duty {changes {}} {columns {time v(clk_out) v(fb) v(clk_en)}} {stop 61e-9}} {
    set channel [open $path w]
    puts $channel [join $columns " "]
    set steps [expr {int($stop / 5e-12)}]
    for {set index 0} {$index <= $steps} {incr index} {
        set time [expr {$index * 5e-12 + 2.5e-12}]
        set input [trapezoid $time $duty]
        set cycle [expr {floor($time / 1e-9)}]
        set sample [expr {($cycle - 1.0 + $duty / 100.0) * 1e-9 + 10e-12}]
        set output [expr {[en_level $sample] > 0.9 ? $input : 0.0}]
        foreach change $changes {
            lassign $change start end level
            if {$time >= $start && $time < $end} {
                set output $level
            }
        }
        set row [list [format %.6e $time] [format %.4f $output] [format %.4f $input] [format %.4f [en_level $time]]]
        puts $channel [join [lrange $row 0 [expr {[llength $columns] - 1}]] " "]
    }
    close $channel
}

proc test_buffer::gate_of {duty {changes {}} {columns {time v(clk_out) v(fb) v(clk_en)}} {stop 61e-9}} {
    variable count
    set folder [file join $::repository build tests buffer [pid]_gate_[incr count]]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder clk_gate.txt]
    write_gate $path $duty $changes $columns $stop
    return [buffer::gate_pulses [measure::read_table $path] 1.8]
}

test buffer_gate_known_answer {
    lassign [test_buffer::gate_of 47] high low
    expect_close $high 47.0 0.3
    expect_close $low 53.0 0.3
}

test buffer_gate_low_shorter {
    lassign [test_buffer::gate_of 54] high low
    expect_close $high 54.0 0.3
    expect_close $low 46.0 0.3
}

# Short pulses planted in the first and the last window, in both orders.
test buffer_gate_short_pulse_first_and_last {
    lassign [test_buffer::gate_of 50 {{16.0e-9 16.3e-9 0.0} {52.0e-9 52.2e-9 0.0}}] first
    lassign [test_buffer::gate_of 50 {{16.0e-9 16.2e-9 0.0} {52.0e-9 52.3e-9 0.0}}] second
    expect_close $first 21.0 0.3
    expect_close $second 21.0 0.3
}

test buffer_gate_short_low_found {
    lassign [test_buffer::gate_of 50 {{15.5e-9 15.85e-9 1.8}}] high low
    expect_close $high 50.0 0.3
    expect_close $low 16.0 0.3
}

test buffer_gate_runt_under_half_supply {
    lassign [test_buffer::gate_of 50 {{23.6e-9 23.7e-9 0.7}}] high low
    expect_close $high 0.0 1e-9
    expect_close $low 50.0 0.3
}

test buffer_gate_dip_over_half_supply {
    lassign [test_buffer::gate_of 50 {{16.2e-9 16.3e-9 1.2}}] high low
    expect_close $low 0.0 1e-9
}

test buffer_gate_output_ignores_en_fails {
    set changes {}
    for {set cycle 0} {$cycle < 61} {incr cycle} {
        lappend changes [list [expr {$cycle * 1e-9 + 20e-12}] [expr {$cycle * 1e-9 + 0.5e-9}] 1.8]
    }
    expect_error {test_buffer::gate_of 50 $changes} {buffer: clk_out rises*after en fell*}
}

test buffer_gate_output_stuck_low_fails {
    expect_error {test_buffer::gate_of 50 {{0 1 0.0}}} {buffer: clk_out gives no pulse*}
}

test buffer_gate_phases_not_spread_fails {
    set test_buffer::span 3e-9
    set code [catch {test_buffer::gate_of 50} message]
    set test_buffer::span 3.0625e-9
    expect_equal $code 1
    expect_close [string match {buffer: en rises are not spread*} $message] 1 0
}

test buffer_gate_short_run_fails {
    expect_error {test_buffer::gate_of 50 {} {time v(clk_out) v(fb) v(clk_en)} 30e-9} {buffer: en rises*}
}

test buffer_gate_missing_column_fails {
    expect_error {test_buffer::gate_of 50 {} {time v(clk_out) v(fb)}} {measure::column:*}
}

test buffer_gate_missing_file_fails {
    expect_error {measure::read_table [file join $::repository build tests buffer no_such_folder clk_gate.txt]} {measure::read_table:*}
}

test buffer_gate_garbled_line_fails {
    set folder [file join $::repository build tests buffer [pid]_gate_garbled]
    file mkdir $folder
    set path [file join $folder clk_gate.txt]
    test_buffer::write_gate $path 50
    set channel [open $path a]
    puts $channel "7e-8 0.0 garbled 1.8"
    close $channel
    expect_error {measure::read_table $path} {measure::*}
}
