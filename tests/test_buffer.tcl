source [file join $::repository bench buffer.tcl]

namespace eval test_buffer {
    variable count 0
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
proc test_buffer::folder_with {duties {input_duties {}}} {
    variable count
    set folder [file join $::repository build tests buffer [pid]_[incr count]]
    file delete -force $folder
    file mkdir $folder
    foreach run $::buffer::runs duty $duties input $input_duties {
        if {$input eq {}} {
            set input $duty
        }
        write_clock [file join $folder $run.txt] $duty $input
    }
    return $folder
}

test buffer_duty_known_answer {
    set folder [test_buffer::folder_with {50 50 50 50 40 50 50 50 50}]
    lassign [buffer::duty_errors $folder 1.8] output added
    expect_close $output 10.0 0.2
    set table [measure::read_table [file join $folder clk_b4.txt]]
    expect_close [buffer::duty_of $table v(clk_out) 0.9] 40.0 0.2
}

test buffer_duty_added_by_buffer {
    lassign [buffer::duty_errors [test_buffer::folder_with {50 50 50 50 50 50 50 50 50} {50 50 50 50 50 50 47 50 50}] 1.8] output added
    expect_close $added 3.0 0.2
    expect_close $output 0.0 0.2
}

test buffer_duty_worst_last_and_first {
    lassign [buffer::duty_errors [test_buffer::folder_with {47 50 50 50 50 50 50 50 56}] 1.8] first
    lassign [buffer::duty_errors [test_buffer::folder_with {56 50 50 50 50 50 50 50 47}] 1.8] second
    expect_close $first 6.0 0.2
    expect_close $second 6.0 0.2
}

test buffer_missing_run_fails {
    set folder [test_buffer::folder_with {50 50 50 50 50 50 50 50 50}]
    file delete [file join $folder clk_b3.txt]
    expect_error {buffer::duty_errors $folder 1.8} {measure::read_table:*}
}

test buffer_garbled_line_fails {
    set folder [test_buffer::folder_with {50 50 50 50 50 50 50 50 50}]
    set channel [open [file join $folder clk_b5.txt] a]
    puts $channel "1e-7 garbled 0"
    close $channel
    expect_error {buffer::duty_errors $folder 1.8} {measure::*}
}

test buffer_too_few_cycles_fails {
    set folder [test_buffer::folder_with {50 50 50 50 50 50 50 50 50}]
    test_buffer::write_clock [file join $folder clk_f800.txt] 50 50 12
    expect_error {buffer::duty_errors $folder 1.8} {buffer:*}
}
