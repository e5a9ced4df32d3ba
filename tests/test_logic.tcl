source [file join $::repository bench logic.tcl]

test logic_counts_known_log {
    set text "VCD info\nreset_unknown = 3\nrelease_unknown = 0\n"
    expect_equal [logic::counts $text {reset_unknown release_unknown}] {reset_unknown 3 release_unknown 0}
    expect_equal [logic::counts $text {release_unknown reset_unknown}] {release_unknown 0 reset_unknown 3}
}

test logic_counts_missing_twice_or_garbled {
    expect_error {logic::counts "reset_unknown = 0\n" {release_unknown}} {*0 lines of release_unknown*}
    expect_error {logic::counts "failures = 0\nfailures = 1\n" {failures}} {*2 lines of failures*}
    expect_error {logic::counts "failures = x\n" {failures}} {*not a count*}
    expect_error {logic::counts "failures = -1\n" {failures}} {*not a count*}
    expect_error {logic::counts "" {failures}} {*0 lines*}
}

namespace eval test_logic {
    variable parameters [model::parameters [file join $::cases logic_parameters.spice]]
}

# A cycle record as logic::cycles makes it, with defaults for what a test
# leaves out.
proc test_logic::record {k args} {
    set record [dict create k $k time [expr {5e-9 + $k * 1e-8 + 4e-9}] supply 1.8 vctrl 1.0 \
        enable 1 standby 0 wr_en 0 lock 0 lol 0 address 3 data 0 band 2 trim 16 \
        clk_en 0 state 3 clock [expr {0.009 * $k}]]
    return [dict merge $record $args]
}

# Cycles 0 to last, each a record whose fields a command prefix gives for k.
proc test_logic::build {last fields} {
    set result {}
    for {set k 0} {$k <= $last} {incr k} {
        lappend result [record $k {*}[{*}$fields $k]]
    }
    return $result
}

# Register data of cycle k when rd_addr steps through addresses.
proc test_logic::register_at {k addresses data} {
    set address [lindex $addresses [expr {$k % [llength $addresses]}]]
    return [list address $address data [dict get $data $address]]
}

proc test_logic::cycle_time {k} {
    return [expr {5e-9 + $k * 1e-8 + 4e-9}]
}

proc test_logic::events {args} {
    return [dict merge [dict create enable 1.001e-7 lock_rises {} lock_falls {} writes {} \
        standby_rises {} standby_falls {} end 1.0] $args]
}

proc test_logic::passed {result} {
    set failed {}
    foreach check [dict get $result checks] {
        if {![lindex $check 1]} {
            lappend failed [lindex $check 0]
        }
    }
    return $failed
}

# EXPECTED SEARCH

test logic_search_count_known_answer {
    set parameters $test_logic::parameters
    expect_close [logic::search_count $parameters 0 8] 90.0 1e-9
    expect_close [logic::search_count $parameters 3 8] 67.5 1e-9
    expect_close [logic::search_count $parameters 7 5] 72.0 1e-9
    expect_error {logic::search_count $parameters 2 0} {*positive integer*}
    expect_error {logic::search_count $parameters 8 8} {*0 to 7*}
    expect_error {logic::search_count {} 2 8} {*no parameter*}
}

test logic_search_bands_rule_and_one_count_below {
    set parameters $test_logic::parameters
    # band 2 reaches 70; band 3 reads 67.5, within one count of 68
    expect_equal [logic::search_bands $parameters 8] {2 3}
    # N = 5 counts 8/5 as many: band 7 reaches 72
    expect_equal [logic::search_bands $parameters 5] {7}
    # N = 9 scales band 0 to 80, band 1 to 71.1, band 2 to 62.2
    expect_equal [logic::search_bands $parameters 9] {1}
}

test logic_search_bands_band0_and_none {
    set parameters [dict merge $test_logic::parameters [logic::scaled $test_logic::parameters 0.72]]
    # band 0 reads 64.8 against its own 64, band 1 only 57.6
    expect_equal [logic::search_bands $parameters 8] {0}
    set parameters [dict merge $test_logic::parameters [logic::scaled $test_logic::parameters 0.705]]
    # band 0 at 63.45 may read 64
    expect_equal [logic::search_bands $parameters 8] {0}
    set parameters [dict merge $test_logic::parameters [logic::scaled $test_logic::parameters 0.6]]
    expect_equal [logic::search_bands $parameters 8] {}
}

test logic_scaled_and_expectation {
    set scaled [logic::scaled $test_logic::parameters 0.5]
    expect_equal [dict size $scaled] 32
    expect_close [model::number [dict get $scaled phemul_f0_3]] 562.5e6 1
    expect_close [model::number [dict get $scaled phemul_f7_0]] 155e6 1
    lassign [logic::expectation $test_logic::parameters $scaled 4] bands counts
    expect_equal $bands {2 3}
    expect_close [dict get $counts 3] 67.5 1e-9
    expect_error {logic::scaled {} 0.5} {*no parameter*}
}

# STIMULUS

test logic_read_sources_known_answer {
    lassign [logic::read_sources {3 4 5}] bit2 bit1 bit0
    expect_equal $bit2 "Vrd_addr2 rd_addr2 0 pwl(0 1.8 2e-10 0.0 1e-08 0.0 1.02e-08 1.8 2e-08 1.8 2.02e-08 1.8 3e-08 1.8) r=0"
    expect_equal $bit0 "Vrd_addr0 rd_addr0 0 pwl(0 1.8 2e-10 1.8 1e-08 1.8 1.02e-08 0.0 2e-08 0.0 2.02e-08 1.8 3e-08 1.8) r=0"
    # the order of the list is the order on the pins
    lassign [logic::read_sources {5 4 3}] bit2
    expect_equal $bit2 "Vrd_addr2 rd_addr2 0 pwl(0 0.0 2e-10 1.8 1e-08 1.8 1.02e-08 1.8 2e-08 1.8 2.02e-08 0.0 3e-08 0.0) r=0"
    expect_error {logic::read_sources {}} {*no addresses*}
    expect_error {logic::read_sources {3 8}} {*not 0 to 7*}
    expect_error {logic::read_sources {3 x}} {*not 0 to 7*}
}

test logic_prbs_known_answer {
    expect_equal [logic::prbs 1 9] {0 0 0 0 0 1 1 0 0}
    set bits [logic::prbs 93 254]
    expect_equal [lrange $bits 0 126] [lrange $bits 127 253]
    expect_equal [tcl::mathop::+ {*}[lrange $bits 0 126]] 64
    expect_equal [logic::prbs 93 0] {}
    expect_error {logic::prbs 0 5} {*seed*}
    expect_error {logic::prbs 128 5} {*seed*}
    expect_error {logic::prbs 1 -1} {*count*}
}

test logic_bit_source_known_answer {
    expect_equal [logic::bit_source Vx x {1 0}] \
        "Vx x 0 pwl(0 1.8 6e-09 1.8 6.1e-09 1.8 1.6e-08 1.8 1.61e-08 0.0)"
    expect_equal [logic::bit_source Vx x {0 1}] \
        "Vx x 0 pwl(0 0.0 6e-09 0.0 6.1e-09 0.0 1.6e-08 0.0 1.61e-08 1.8)"
}

test logic_drift_supply_known_answer {
    lassign [logic::drift_supply 500e-9 100e-9] source supply
    expect_equal $source "Vdrift drift_start 0 1e6"
    expect_equal $supply "Bvdd vdd 0 v = pwl(time*1e6 - v(drift_start), -1e7, 1.8, 0, 1.8, 0.5, 1.89, 0.6, 1.89, 1.6, 1.71, 1.7, 1.71, 1e7, 1.71)"
}

# CONTROL STEPS

test logic_write_bits_known_answer {
    expect_equal [logic::write_bits TRIM 5] {vwr_addr2 0 vwr_addr1 1 vwr_addr0 0 vwr_data7 0 vwr_data6 0 vwr_data5 0 vwr_data4 0 vwr_data3 0 vwr_data2 1 vwr_data1 0 vwr_data0 1}
    expect_equal [logic::write_bits CODES 128] {vwr_addr2 1 vwr_addr1 0 vwr_addr0 0 vwr_data7 1 vwr_data6 0 vwr_data5 0 vwr_data4 0 vwr_data3 0 vwr_data2 0 vwr_data1 0 vwr_data0 0}
    expect_error {logic::write_bits SPEED 1} {*no register*}
    expect_error {logic::write_bits CTRL 256} {*not a byte*}
    expect_error {logic::write_bits CTRL x} {*not a byte*}
}

test logic_run_length_known_answer {
    set steps {{at 1e-7} {cycles 10} {write CTRL 1} {until {v(lock) > 0.9} 5e-7} {set vstandby 1} {start vdrift}}
    expect_close [logic::run_length $steps] 7.5e-7 1e-15
    expect_error {logic::run_length {{at 1e-7} {wait 3}}} {*unknown step*}
}

test logic_control_known_lines {
    set lines [logic::control {{at 1e-7} {write CTRL 5} {until {v(lock) > 0.9} 1e-6} {set vstandby 1} {start vdrift}}]
    expect_equal [llength [lsearch -all -glob $lines "tran *"]] 1
    expect_equal [lindex $lines [lsearch -glob $lines "tran *"]] {tran 1e-09 $&t_end 0 1.5e-11}
    expect_equal [llength [lsearch -all -exact $lines "if t_now < t_end - t_ref"]] 4
    foreach wanted {{  alter vwr_data2 dc = 1.8} {  alter vwr_data1 dc = 0.0} {  alter vwr_data0 dc = 1.8}
            {  alter vwr_en dc = 1.8} {  alter vwr_en dc = 0} {  stop when v(lock) > 0.9}
            {  alter vstandby dc = 1.8} {  alter vdrift dc = $&t_start}} {
        if {$wanted ni $lines} {
            error "no line \"$wanted\""
        }
    }
    # 100 ns, a write of two cycles, 1 us, a pin change of two cycles and one cycle spare
    expect_equal [lindex $lines 0] "let t_end = 1.15e-06"
}

test logic_control_until_ends_the_run {
    set lines [logic::control {{at 1e-7} {until {v(lock) > 0.9} 1e-6 {fail_level 0.5}} {cycles 3}}]
    foreach wanted {{  stop when v(lock) > 0.9} {  stop when time > $&t_limit} {  stop when v(fail_level) > 0.5}
            {  let ending = v(fail_level)[length(time) - 1]} {  if ending > 0.5} {  let t_end = t_now}} {
        if {$wanted ni $lines} {
            error "no line \"$wanted\""
        }
    }
    set lines [logic::control {{at 1e-7} {until {v(lock) > 0.9} 1e-6}}]
    expect_equal [lsearch -glob $lines "*fail_level*"] -1
}

test logic_control_bad_steps {
    expect_error {logic::control {}} {*begin with an at step*}
    expect_error {logic::control {{cycles 3}}} {*begin with an at step*}
    expect_error {logic::control {{at 1e-7} {cycles 0}}} {*cycles needs a count*}
    expect_error {logic::control {{at 1e-7} {until {} 1e-6}}} {*until needs*}
    expect_error {logic::control {{at 1e-7} {until {v(lock) > 0.9} soon}}} {*until needs*}
    expect_error {logic::control {{at 1e-7} {until {v(lock) > 0.9} 1e-6 {fail_level high}}}} {*ends on a node and a level*}
    expect_error {logic::control {{at 1e-7} {set vstandby 2}}} {*level of 0 or 1*}
    expect_error {logic::control {{at 1e-7} {write SPEED 1}}} {*no register*}
    expect_error {logic::control {{at soon}}} {*at needs a time*}
}

# READING A RUN

test logic_bit_and_word {
    expect_equal [logic::bit 1.7 1.8] 1
    expect_equal [logic::bit 0.1 1.8] 0
    expect_equal [logic::bit 0.9 1.8] x
    expect_equal [logic::bit 1.3 1.71] 1
    expect_equal [logic::word {1 0 0 0 0 1 1 1}] 135
    expect_equal [logic::word {0 1 x}] x
    expect_equal [logic::word {}] 0
    expect_error {logic::bit abc 1.8} {*not a number*}
    expect_error {logic::bit 1.0 0} {*not positive*}
    expect_error {logic::word {1 2}} {*not a bit*}
}

test logic_state_code {
    expect_equal [logic::state_code 5.0] 5
    expect_equal [logic::state_code 2.85] 3
    expect_equal [logic::state_code 0.1] 0
    expect_equal [logic::state_code 3.5] x
    expect_equal [logic::state_code 7.6] x
    expect_equal [logic::state_code -0.9] x
    expect_error {logic::state_code high} {*not a number*}
}

test logic_fields_known_answer {
    expect_equal [logic::fields STATUS 41] {lock 1 lol 0 cal_fail 0 state 5}
    expect_equal [logic::fields STATUS 42] {lock 0 lol 1 cal_fail 0 state 5}
    expect_equal [logic::fields STATUS 60] {lock 0 lol 0 cal_fail 1 state 7}
    expect_equal [logic::fields CODES 135] {band 7 trim 16}
    expect_equal [logic::fields CODES 98] {band 2 trim 12}
    expect_equal [logic::fields CTRL 14] {nsel 2 band_override 1 trim_override 1}
    expect_equal [logic::fields COUNT 69] {count 69}
    expect_equal [logic::fields CODES x] {band x trim x}
    expect_error {logic::fields SPEED 1} {*no register*}
}

test logic_cycles_from_a_run {
    lassign [logic::read_run [file join $::cases logic_run]] cycles events
    expect_equal [llength $cycles] 5
    expect_equal [lmap record $cycles {dict get $record address}] {3 4 5 3 4}
    expect_equal [lmap record $cycles {dict get $record data}] {0 135 69 33 x}
    expect_equal [lmap record $cycles {dict get $record lock}] {0 0 0 1 1}
    expect_equal [lmap record $cycles {dict get $record band}] {0 7 7 7 7}
    expect_equal [lmap record $cycles {dict get $record trim}] {16 16 16 16 17}
    expect_equal [lmap record $cycles {dict get $record clk_en}] {0 0 0 1 1}
    expect_equal [lmap record $cycles {dict get $record state}] {0 1 3 4 4}
    expect_close [dict get [lindex $cycles 3] clock] 0.0036 1e-9
    expect_close [dict get [lindex $cycles 4] clock] 0.0126 1e-9
    expect_close [dict get [lindex $cycles 2] vctrl] 1.18 1e-9
    expect_close [dict get [lindex $cycles 2] time] 29e-9 1e-15
    expect_close [dict get $events enable] 0.5e-9 1e-15
    expect_equal [llength [dict get $events lock_rises]] 1
    expect_close [lindex [dict get $events lock_rises] 0] 34.5e-9 1e-15
    set reads [logic::reads $cycles STATUS]
    expect_equal [lmap read $reads {lindex $read 1}] {{lock 0 lol 0 cal_fail 0 state 0} {lock 1 lol 0 cal_fail 0 state 4}}
    expect_close [lindex $reads 1 0] 39e-9 1e-15
    expect_equal [logic::reads $cycles STATUS 1e-8 3e-8] {}
    expect_equal [logic::read_after $cycles CODES 2e-8] {band x trim x}
    expect_equal [logic::read_after $cycles COUNT 3e-8] {}
}

test logic_cycles_bad_tables {
    expect_error {logic::read_run [file join $::cases logic_run_garbled]} {*not a number*}
    expect_error {logic::read_run [file join $::cases no_such_run]} {*no such file*}
    set table [measure::read_table [file join $::cases logic_run table.txt]]
    set short {}
    dict for {name values} $table {
        dict set short $name [lrange $values 0 5]
    }
    expect_error {logic::cycles $short} {*before the first reference edge*}
    expect_error {logic::cycles [dict remove $table vctrl]} {*no column vctrl*}
    expect_error {logic::cycles [dict remove $table state]} {*no column state*}
    expect_error {logic::cycles [dict remove $table clock]} {*no column clock*}
    dict set table time [lmap time [dict get $table time] {expr {2 * $time}}]
    expect_error {logic::cycles $table} {*not on a 1.0 ns grid*}
}

test logic_events_enable_once {
    set table [measure::read_table [file join $::cases logic_run table.txt]]
    dict set table v(enable) [lrepeat [llength [dict get $table time]] 0.0]
    expect_error {logic::events $table} {*enable rose 0 times*}
}

test logic_changes_and_between {
    set cycles [list [test_logic::record 0 band 2] [test_logic::record 1 band 2] [test_logic::record 2 band 3] [test_logic::record 3 band 2]]
    expect_equal [lmap change [logic::changes $cycles band] {lindex $change 1}] {2 3 2}
    expect_close [lindex [logic::changes $cycles band] 1 0] 2.9e-8 1e-15
    expect_equal [llength [logic::between $cycles 1.9e-8 2.9e-8]] 2
    expect_equal [logic::changes {} band] {}
}

# TC RATE

test logic_tc_rate_known_answer {
    set rises {}
    for {set k 0} {$k < 10} {incr k} {
        lappend rises [expr {1e-6 + $k * 20e-9}]
    }
    expect_close [logic::tc_rate $rises 0 1] 100e6 1
    expect_close [logic::tc_rate $rises 1.05e-6 1.2e-6] 100e6 1
    expect_equal [logic::tc_rate $rises 1.05e-6 1.08e-6] {}
    set slow [lmap rise $rises {expr {2 * $rise}}]
    expect_close [logic::tc_rate $slow 0 1] 50e6 1
    expect_equal [lindex [logic::rate_check [dict create tc_rises $rises] 0 1] 1] 1
    expect_equal [lindex [logic::rate_check [dict create tc_rises $slow] 0 1] 1] 0
    expect_equal [lindex [logic::rate_check [dict create tc_rises {}] 0 1] 1] 0
}

# JUDGES
# Each judge meets a run that passes, then one fault at a time.

namespace eval test_logic {
    variable lock 3.1005e-6
}

proc test_logic::tc_every {period from to} {
    set rises {}
    for {set time $from} {$time <= $to} {set time [expr {$time + $period}]} {
        lappend rises $time
    }
    return $rises
}

# A cold start at N = 8 on the test ring: lock at 3.1005 us, band 2, COUNT 70,
# and STATUS in ACQUIRE before it.
proc test_logic::cold_start {args} {
    variable lock
    set options [dict merge {status 33 codes 130 count 70 tc 20e-9} $args]
    set cycles [build 330 [list apply {{options lock k} {
        set time [expr {5e-9 + $k * 1e-8 + 4e-9}]
        set after [expr {$time > $lock}]
        set data [dict create 3 [expr {$time > $lock + 1e-8 ? [dict get $options status] : 24}] \
            4 [expr {$after ? [dict get $options codes] : 130}] 5 [expr {$after ? [dict get $options count] : 0}]]
        return [concat [test_logic::register_at $k {3 4 5} $data] lock [expr {$time > $lock}]]
    }} $options $lock]]
    set events [events lock_rises [list $lock] tc_rises [tc_every [dict get $options tc] 3.0e-6 3.3e-6] end 3.31e-6]
    return [list $cycles $events]
}

test logic_judge_cold_start_known_answer {
    set parameters $test_logic::parameters
    lassign [logic::expectation $parameters {} 8] bands counts
    lassign [test_logic::cold_start] cycles events
    set result [logic::judge_cold_start $cycles $events $bands $counts 8]
    expect_equal [test_logic::passed $result] {}
    expect_equal [lmap check [dict get $result checks] {lindex $check 0}] {lock lock_time rate band count no_fail}
    expect_equal [dict get $result figures] {lock_n8_us 3.000 lock_n8_band 2 lock_n8_count 70}
    # one count off passes, two or a factor of two do not
    lassign [test_logic::cold_start count 71] cycles events
    expect_equal [test_logic::passed [logic::judge_cold_start $cycles $events $bands $counts 8]] {}
    lassign [test_logic::cold_start count 68] cycles events
    expect_equal [test_logic::passed [logic::judge_cold_start $cycles $events $bands $counts 8]] count
    lassign [test_logic::cold_start count 35] cycles events
    expect_equal [test_logic::passed [logic::judge_cold_start $cycles $events $bands $counts 8]] count
}

test logic_judge_cold_start_faults {
    lassign [logic::expectation $test_logic::parameters {} 8] bands counts
    lassign [test_logic::cold_start] cycles events
    dict set events enable -2e-6
    expect_equal [test_logic::passed [logic::judge_cold_start $cycles $events $bands $counts 8]] lock_time
    lassign [test_logic::cold_start codes 132] cycles events
    expect_equal [test_logic::passed [logic::judge_cold_start $cycles $events $bands $counts 8]] {band count}
    # lol where lock belongs
    lassign [test_logic::cold_start status 34] cycles events
    expect_equal [test_logic::passed [logic::judge_cold_start $cycles $events $bands $counts 8]] {lock no_fail}
    lassign [test_logic::cold_start tc 40e-9] cycles events
    expect_equal [test_logic::passed [logic::judge_cold_start $cycles $events $bands $counts 8]] rate
    lassign [test_logic::cold_start codes x count x] cycles events
    expect_equal [test_logic::passed [logic::judge_cold_start $cycles $events $bands $counts 8]] {band count}
    lassign [test_logic::cold_start] cycles events
    expect_error {logic::judge_cold_start $cycles [dict remove $events tc_rises] $bands $counts 8} {*tc_rises*}
    dict set events lock_rises {}
    expect_equal [test_logic::passed [logic::judge_cold_start $cycles $events $bands $counts 8]] {lock lock_time rate band count}
}

test logic_judge_change {
    lassign [logic::expectation $test_logic::parameters {} 8] bands counts
    lassign [test_logic::cold_start] cycles events
    # the first lock at 0.5 us, the write of N at 1 us, SEARCH read once after it
    dict set events lock_rises [list 0.5e-6 $test_logic::lock]
    dict set events writes {1.3e-7 1.0e-6}
    set index [expr {(round((1.2e-6 - 9e-9) / 1e-8) / 3) * 3}]
    set searched [lreplace $cycles $index $index [dict merge [lindex $cycles $index] {address 3 data 8}]]
    set result [logic::judge_change $searched $events $bands $counts]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures change_us] 2.100
    set result [logic::judge_change [lreplace $cycles $index $index [dict merge [lindex $cycles $index] {address 3 data 40}]] $events $bands $counts]
    expect_equal [test_logic::passed $result] search
    dict set events writes {1.3e-7}
    expect_equal [test_logic::passed [logic::judge_change $searched $events $bands $counts]] {search lock lock_time rate band count no_fail}
}

# Standby from 1.0 to 3.8 us, lock back 13 cycles after the exit.
proc test_logic::standby {args} {
    set options [dict merge {relock 3.93e-6 inside 48 after 130 lol 0} $args]
    set cycles [build 420 [list apply {{options k} {
        set time [expr {5e-9 + $k * 1e-8 + 4e-9}]
        set in [expr {$time > 1.0e-6 && $time < 3.8e-6}]
        set relock [dict get $options relock]
        set lock [expr {$time < 1.02e-6 || $time > $relock}]
        set status [expr {$in ? [dict get $options inside] : ($lock ? 33 : 24)}]
        set codes [expr {$time > $relock ? [dict get $options after] : 130}]
        return [concat [test_logic::register_at $k {3 4 5} [dict create 3 $status 4 $codes 5 70]] \
            lock $lock standby $in lol [expr {$time > 3.9e-6 ? [dict get $options lol] : 0}]]
    }} $options]]
    set events [events standby_rises {1.0e-6} standby_falls {3.8e-6} \
        lock_rises [list 0.5e-6 [dict get $options relock]] end 4.2e-6]
    return [list $cycles $events]
}

test logic_judge_standby {
    lassign [test_logic::standby] cycles events
    set result [logic::judge_standby $cycles $events]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures] {standby_cycles 280 relock_cycles 13.0}
    lassign [test_logic::standby relock 4.01e-6] cycles events
    expect_equal [test_logic::passed [logic::judge_standby $cycles $events]] relock
    lassign [test_logic::standby after 138] cycles events
    expect_equal [test_logic::passed [logic::judge_standby $cycles $events]] codes_kept
    lassign [test_logic::standby inside 40] cycles events
    expect_equal [test_logic::passed [logic::judge_standby $cycles $events]] standby
    lassign [test_logic::standby lol 1] cycles events
    expect_equal [test_logic::passed [logic::judge_standby $cycles $events]] no_lol
    dict set events standby_falls {}
    expect_equal [test_logic::passed [logic::judge_standby $cycles $events]] {standby relock codes_kept no_lol}
}

# cal_fail read from cycle 291, codes band 0 and trim 16 throughout.
proc test_logic::cal_fail {last args} {
    set options [dict merge {moved {} count 55} $args]
    set cycles [build $last [list apply {{options k} {
        set failed [expr {$k >= 290}]
        set band [expr {$k == [dict get $options moved] ? 1 : 0}]
        set codes [expr {16 << 3 | $band}]
        return [concat [test_logic::register_at $k {3 4 5} [dict create 3 [expr {$failed ? 60 : 8}] 4 $codes 5 [dict get $options count]]] \
            band $band trim 16]
    }} $options]]
    return [list $cycles [events end [cycle_time $last]]]
}

test logic_judge_cal_fail {
    set counts {0 55.37}
    lassign [test_logic::cal_fail 400] cycles events
    set result [logic::judge_cal_fail $cycles $events $counts]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures] {cal_fail_us 2.819 held_cycles 109 cal_fail_count 55}
    # a code that moves early or late after cal_fail, both fail
    lassign [test_logic::cal_fail 400 moved 300] cycles events
    expect_equal [test_logic::passed [logic::judge_cal_fail $cycles $events $counts]] codes_held
    lassign [test_logic::cal_fail 400 moved 400] cycles events
    expect_equal [test_logic::passed [logic::judge_cal_fail $cycles $events $counts]] codes_held
    lassign [test_logic::cal_fail 380] cycles events
    expect_equal [test_logic::passed [logic::judge_cal_fail $cycles $events $counts]] codes_held
    lassign [test_logic::cal_fail 400 count 27] cycles events
    expect_equal [test_logic::passed [logic::judge_cal_fail $cycles $events $counts]] count
    lassign [test_logic::cal_fail 400] cycles events
    dict set events lock_rises {3e-6}
    expect_equal [test_logic::passed [logic::judge_cal_fail $cycles $events $counts]] no_lock
    lassign [test_logic::cal_fail 280] cycles events
    expect_equal [test_logic::passed [logic::judge_cal_fail $cycles $events $counts]] {cal_fail codes_held count}
}

# Bands in use from cycle 0 given as {band from_k ...}, lock at 0.6 us.
proc test_logic::step {path args} {
    set options [dict merge {codes 129 status 33} $args]
    set cycles [build 70 [list apply {{path options k} {
        foreach {band from} $path {
            if {$k >= $from} {
                set now $band
            }
        }
        return [concat [test_logic::register_at $k {3 4 5} [dict create 3 [dict get $options status] 4 [dict get $options codes] 5 0]] \
            band $now]
    }} $path $options]]
    set events [events writes {1.3e-7 1.5e-7 3.3e-7} lock_rises {6e-7} tc_rises [tc_every 20e-9 5e-7 7e-7] end 7.1e-7]
    return [list $cycles $events]
}

test logic_judge_step {
    lassign [test_logic::step {2 0 1 40}] cycles events
    set result [logic::judge_step $cycles $events 2 1 slow]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures] {slow_steps 1 slow_lock_us 0.500}
    # the other direction on the same run fails
    expect_equal [test_logic::passed [logic::judge_step $cycles $events 2 3 fast]] {step lock}
    lassign [test_logic::step {2 0 1 40 2 50} codes 130] cycles events
    expect_equal [test_logic::passed [logic::judge_step $cycles $events 2 1 slow]] {step lock}
    lassign [test_logic::step {2 0}] cycles events
    expect_equal [test_logic::passed [logic::judge_step $cycles $events 2 1 slow]] step
    lassign [test_logic::step {2 0 1 40} status 60] cycles events
    expect_equal [test_logic::passed [logic::judge_step $cycles $events 2 1 slow]] no_runaway
    lassign [test_logic::step {2 0 3 40 4 45 5 50 6 55}] cycles events
    expect_equal [test_logic::passed [logic::judge_step $cycles $events 2 3 fast]] {step lock no_runaway}
}

# Trim codes from lock at 0.5 us, each {code from_k}; STATUS LOCKED at the end.
proc test_logic::trim {codes args} {
    set options [dict merge {status 41} $args]
    set cycles [build 160 [list apply {{codes options k} {
        foreach {code from} $codes {
            if {$k >= $from} {
                set now $code
            }
        }
        return [concat [test_logic::register_at $k {3 4 5} [dict create 3 [dict get $options status] 4 130 5 0]] \
            trim $now lock [expr {$k >= 50}]]
    }} $codes $options]]
    return [list $cycles [events lock_rises {5e-7} end [cycle_time 160]]]
}

test logic_judge_random_early {
    lassign [test_logic::trim {16 0 17 58 16 66 17 74 18 82 17 90}] cycles events
    set result [logic::judge_random_early $cycles $events]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures] {trim_steps 5 trim_final 17}
    lassign [test_logic::trim {16 0 18 58 17 66}] cycles events
    expect_equal [test_logic::passed [logic::judge_random_early $cycles $events]] one_code_a_step
    lassign [test_logic::trim {16 0 17 58 16 62}] cycles events
    expect_equal [test_logic::passed [logic::judge_random_early $cycles $events]] one_code_a_step
    lassign [test_logic::trim {16 0 17 58 16 140}] cycles events
    expect_equal [test_logic::passed [logic::judge_random_early $cycles $events]] frozen
    lassign [test_logic::trim {16 0}] cycles events
    expect_equal [test_logic::passed [logic::judge_random_early $cycles $events]] moved
    lassign [test_logic::trim {16 0 17 58} status 33] cycles events
    expect_equal [test_logic::passed [logic::judge_random_early $cycles $events]] frozen
    lassign [test_logic::trim {16 0 17 58}] cycles events
    dict set events lock_falls {1e-6}
    expect_equal [test_logic::passed [logic::judge_random_early $cycles $events]] lock_held
    dict set events lock_rises {}
    expect_equal [test_logic::passed [logic::judge_random_early $cycles $events]] {one_code_a_step moved frozen lock_held}
}

# Supply from 1.8 V: up to 1.89 V over cycles 20 to 70, held to 80, down to
# 1.71 V by 180, held to 200. vctrl follows the ring: 1.0, 0.95, 1.08 V.
proc test_logic::drift {args} {
    set options [dict merge {low 1.71 fast 0.95 slow 1.08 spike {}} $args]
    set cycles [build 200 [list apply {{options k} {
        set low [dict get $options low]
        if {$k < 20} {
            set supply 1.8
            set vctrl 1.0
        } elseif {$k < 70} {
            set share [expr {($k - 20) / 50.0}]
            set supply [expr {1.8 + 0.09 * $share}]
            set vctrl [expr {1.0 + ([dict get $options fast] - 1.0) * $share}]
        } elseif {$k < 80} {
            set supply 1.89
            set vctrl [dict get $options fast]
        } elseif {$k < 180} {
            set share [expr {($k - 80) / 100.0}]
            set supply [expr {1.89 + ($low - 1.89) * $share}]
            set vctrl [expr {[dict get $options fast] + ([dict get $options slow] - [dict get $options fast]) * $share}]
        } else {
            set supply $low
            set vctrl [dict get $options slow]
        }
        if {$k == [dict get $options spike]} {
            set vctrl 1.25
        }
        return [list supply $supply vctrl $vctrl lock 1]
    }} $options]]
    return [list $cycles [events lock_rises {1e-7} end [cycle_time 200]]]
}

test logic_judge_drift {
    lassign [test_logic::drift] cycles events
    set result [logic::judge_drift $cycles $events 500e-9 100e-9]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures] {drift_vctrl_min 0.9500 drift_vctrl_max 1.0800}
    # vctrl out of the window early or late
    lassign [test_logic::drift spike 30] cycles events
    expect_equal [test_logic::passed [logic::judge_drift $cycles $events 500e-9 100e-9]] vctrl_window
    lassign [test_logic::drift spike 195] cycles events
    expect_equal [test_logic::passed [logic::judge_drift $cycles $events 500e-9 100e-9]] vctrl_window
    lassign [test_logic::drift fast 1.05 slow 0.95] cycles events
    expect_equal [test_logic::passed [logic::judge_drift $cycles $events 500e-9 100e-9]] vctrl_follows
    lassign [test_logic::drift low 1.75] cycles events
    expect_equal [test_logic::passed [logic::judge_drift $cycles $events 500e-9 100e-9]] drift
    lassign [test_logic::drift] cycles events
    set dropped [lreplace $cycles 100 100 [dict merge [lindex $cycles 100] {lock 0}]]
    expect_equal [test_logic::passed [logic::judge_drift $dropped $events 500e-9 100e-9]] lock_held
    set still [lmap record $cycles {dict merge $record {supply 1.8}}]
    expect_equal [test_logic::passed [logic::judge_drift $still $events 500e-9 100e-9]] {drift lock_held vctrl_window vctrl_follows}
}

# Writes at 0.13, 0.15 and 0.17 us, lock at 0.4 us, TRIM written again at
# 0.6 us, rd_addr stepping through 0 to 5.
proc test_logic::override {args} {
    set options [dict merge {ctrl 14 band 3 trim 12 again 20 status 41 codes_again {}} $args]
    set cycles [build 80 [list apply {{options k} {
        set time [expr {5e-9 + $k * 1e-8 + 4e-9}]
        set late [expr {$time > 6.1e-7}]
        set trim [dict get $options [expr {$late ? "again" : "trim"}]]
        set codes [expr {$late && [dict get $options codes_again] ne {} ? [dict get $options codes_again] : ($trim << 3 | 3)}]
        set data [dict create 0 [dict get $options ctrl] 1 [dict get $options band] 2 $trim \
            3 [expr {$time > 4.1e-7 ? [dict get $options status] : 16}] 4 $codes 5 0]
        return [test_logic::register_at $k {0 1 2 3 4 5} $data]
    }} $options]]
    set events [events writes {1.3e-7 1.5e-7 1.7e-7 6e-7} lock_rises {4e-7} end [cycle_time 80]]
    return [list $cycles $events]
}

test logic_judge_override {
    set written {CTRL 14 BAND 3 TRIM 12 TRIM_AGAIN 20}
    lassign [test_logic::override] cycles events
    set result [logic::judge_override $cycles $events $written]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures] {override_lock_us 0.300}
    lassign [test_logic::override band 4] cycles events
    expect_equal [test_logic::passed [logic::judge_override $cycles $events $written]] registers
    lassign [test_logic::override codes_again 99] cycles events
    expect_equal [test_logic::passed [logic::judge_override $cycles $events $written]] codes
    lassign [test_logic::override status 33] cycles events
    expect_equal [test_logic::passed [logic::judge_override $cycles $events $written]] status
    lassign [test_logic::override] cycles events
    set searched [lreplace $cycles 3 3 [dict merge [lindex $cycles 3] {data 8}]]
    expect_equal [test_logic::passed [logic::judge_override $searched $events $written]] no_search
    dict set events writes {1.3e-7 1.5e-7 1.7e-7}
    expect_equal [test_logic::passed [logic::judge_override $cycles $events $written]] {registers codes status no_search}
}

# The clock runs 9 mV of clock sum a cycle, except in the cycles of the
# gap list, where it is gated with clk_en low. runt gives one gated cycle
# a small rise, and enabled one gated cycle clk_en high.
proc test_logic::gating {last gap args} {
    set options [dict merge {runt {} enabled {}} $args]
    set sum 0.0
    set result {}
    for {set k 0} {$k <= $last} {incr k} {
        set gated [expr {$k in $gap}]
        if {$k > 0} {
            set sum [expr {$sum + ($gated ? ($k == [dict get $options runt] ? 0.002 : 0.0) : 0.009)}]
        }
        lappend result [list clock $sum clk_en [expr {$gated && $k != [dict get $options enabled] ? 0 : 1}]]
    }
    return $result
}

proc test_logic::range {from to} {
    set result {}
    for {set k $from} {$k <= $to} {incr k} {
        lappend result $k
    }
    return $result
}

test logic_step_supply_known_answer {
    lassign [logic::step_supply 1.71 100e-9] source supply
    expect_equal $source "Vstep step_start 0 1e6"
    expect_equal $supply "Bvdd vdd 0 v = pwl(time*1e6 - v(step_start), -1e7, 1.8, 0, 1.8, 0.1, 1.71, 1e7, 1.71)"
    expect_error {logic::step_supply 0 1e-9} {*level must be a positive number*}
    expect_error {logic::step_supply 1.71 x} {*ramp must be a positive number*}
}

test logic_clock_cycles_known_answer {
    set gap [test_logic::range 11 19]
    set levels [test_logic::gating 30 $gap]
    set cycles [test_logic::build 30 [list apply {{levels k} {lindex $levels $k}} $levels]]
    set from [test_logic::cycle_time 10]
    set lock [expr {[test_logic::cycle_time 20] - 3.6e-9}]
    expect_equal [logic::clock_cycles $cycles $from $lock] 0
    # the cycles around the gap ran, nine full ones after it
    expect_equal [logic::clock_cycles $cycles 0 $from] 9
    expect_equal [logic::clock_cycles $cycles $lock [test_logic::cycle_time 30]] 10
    expect_equal [lindex [logic::gate_check $cycles $from $lock 1.0] 1] 1
    foreach option {runt enabled} {
        set levels [test_logic::gating 30 $gap $option 15]
        set cycles [test_logic::build 30 [list apply {{levels k} {lindex $levels $k}} $levels]]
        expect_equal [logic::clock_cycles $cycles $from $lock] 1
        expect_equal [lindex [logic::gate_check $cycles $from $lock 1.0] 1] 0
    }
    # a gate that never opens again fails, and so does a missing lol or relock
    set levels [test_logic::gating 30 [test_logic::range 11 30]]
    set cycles [test_logic::build 30 [list apply {{levels k} {lindex $levels $k}} $levels]]
    expect_equal [lindex [logic::gate_check $cycles $from $lock 1.0] 1] 0
    expect_equal [lindex [logic::gate_check $cycles {} $lock 1.0] 1] 0
    expect_equal [lindex [logic::gate_check $cycles $from {} 1.0] 1] 0
}

# Lock at 0.3 us, lol read from cycle 60 with the clock gated, lock back at
# cycle 81 in band 1.
proc test_logic::loss {args} {
    set options [dict merge {lol 60 lock_at_lol 0 gap {} codes 129 status 33 relock 81} $args]
    set lol [dict get $options lol]
    set relock [dict get $options relock]
    set gap [dict get $options gap]
    if {$gap eq {} && $lol ne {}} {
        set gap [range [expr {$lol + 1}] [expr {$relock - 1}]]
    }
    set levels [gating 110 $gap]
    set cycles [build 110 [list apply {{options levels lol relock k} {
        set lost [expr {$lol ne {} && $k >= $lol}]
        set lock [expr {$k < 30 ? 0 : $lost && $k < $relock ? ($k == $lol ? [dict get $options lock_at_lol] : 0) : 1}]
        set status [expr {$k > $relock ? [dict get $options status] : 33}]
        set codes [expr {$k > $relock ? [dict get $options codes] : 129}]
        return [concat [test_logic::register_at $k {3 4 5} [dict create 3 $status 4 $codes 5 0]] \
            [lindex $levels $k] lock $lock lol $lost band 1]
    }} $options $levels $lol $relock]]
    set events [events lock_rises [list 3e-7 [expr {[cycle_time $relock] - 3.6e-9}]] \
        tc_rises [tc_every [expr {[dict exists $args tc] ? [dict get $args tc] : 20e-9}] 7e-7 1.1e-6] end 1.11e-6]
    return [list $cycles $events]
}

test logic_judge_loss_of_lock {
    lassign [test_logic::loss] cycles events
    set result [logic::judge_loss_of_lock $cycles $events 1]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures] {lol_relock_cycles 21}
    expect_equal [test_logic::passed [logic::judge_loss_of_lock $cycles $events 2]] relock
    lassign [test_logic::loss lock_at_lol 1] cycles events
    expect_equal [test_logic::passed [logic::judge_loss_of_lock $cycles $events 1]] lol
    lassign [test_logic::loss gap [test_logic::range 66 80]] cycles events
    expect_equal [test_logic::passed [logic::judge_loss_of_lock $cycles $events 1]] gated
    lassign [test_logic::loss codes 130] cycles events
    expect_equal [test_logic::passed [logic::judge_loss_of_lock $cycles $events 1]] relock
    lassign [test_logic::loss tc 40e-9] cycles events
    expect_equal [test_logic::passed [logic::judge_loss_of_lock $cycles $events 1]] rate
    lassign [test_logic::loss status 60] cycles events
    expect_equal [test_logic::passed [logic::judge_loss_of_lock $cycles $events 1]] no_fail
    lassign [test_logic::loss lol {} gap {}] cycles events
    dict set events lock_rises {3e-7}
    expect_equal [test_logic::passed [logic::judge_loss_of_lock $cycles $events 1]] {lol gated relock rate}
}

# Standby from cycle 40 to 100, lol read from cycle 108, band 1 until cycle
# 115 and band 0 after it, lock back at cycle 140 with the clock gated from
# the exit.
proc test_logic::drifted {args} {
    set options [dict merge {lol 108 path {1 0 0 115} codes 128 status 33 gap {}} $args]
    set gap [expr {[dict get $options gap] eq {} ? [range 41 139] : [dict get $options gap]}]
    set levels [gating 170 $gap]
    set cycles [build 170 [list apply {{options levels k} {
        foreach {band from} [dict get $options path] {
            if {$k >= $from} {
                set now $band
            }
        }
        set lol [expr {[dict get $options lol] ne {} && $k >= [dict get $options lol]}]
        set status [expr {$k > 140 ? [dict get $options status] : 24}]
        set codes [expr {$k > 140 ? [dict get $options codes] : 129}]
        return [concat [test_logic::register_at $k {3 4 5} [dict create 3 $status 4 $codes 5 0]] \
            [lindex $levels $k] lock [expr {$k < 40 || $k >= 140}] lol $lol band $now standby [expr {$k > 40 && $k < 100}]]
    }} $options $levels]]
    set events [events standby_rises [list [expr {[cycle_time 40] - 3.5e-9}]] \
        standby_falls [list [expr {[cycle_time 100] - 3.5e-9}]] \
        lock_rises [list 2e-7 [expr {[cycle_time 140] - 3.6e-9}]] tc_rises [tc_every 20e-9 1.3e-6 1.7e-6] end 1.71e-6]
    return [list $cycles $events]
}

test logic_judge_standby_drift {
    lassign [test_logic::drifted] cycles events
    set result [logic::judge_standby_drift $cycles $events 1 0]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures] {drift_relock_cycles 40.0}
    # lol after 11.4 cycles
    lassign [test_logic::drifted lol 111] cycles events
    expect_equal [test_logic::passed [logic::judge_standby_drift $cycles $events 1 0]] lol
    lassign [test_logic::drifted path {1 0 0 115 1 120} codes 129] cycles events
    expect_equal [test_logic::passed [logic::judge_standby_drift $cycles $events 1 0]] {step relock}
    lassign [test_logic::drifted path {1 0}] cycles events
    expect_equal [test_logic::passed [logic::judge_standby_drift $cycles $events 1 0]] step
    lassign [test_logic::drifted gap [test_logic::range 41 129]] cycles events
    expect_equal [test_logic::passed [logic::judge_standby_drift $cycles $events 1 0]] gated
    lassign [test_logic::drifted status 60] cycles events
    expect_equal [test_logic::passed [logic::judge_standby_drift $cycles $events 1 0]] no_fail
    lassign [test_logic::drifted lol {}] cycles events
    expect_equal [test_logic::passed [logic::judge_standby_drift $cycles $events 1 0]] lol
    dict set events standby_falls {}
    expect_equal [test_logic::passed [logic::judge_standby_drift $cycles $events 1 0]] {lol step relock rate gated no_fail}
}

# Trim codes {code from_k ...} from cycle 0; lock at cycles 30 and 140,
# standby from 50 to 70, writes ending with the release at 40, the second
# override at 300 and its release at 330.
proc test_logic::override_trim {codes args} {
    set options [dict merge {status 40} $args]
    set cycles [build 360 [list apply {{codes options k} {
        foreach {code from} $codes {
            if {$k >= $from} {
                set now $code
            }
        }
        set status [expr {$k > 150 ? [dict get $options status] : 40}]
        return [concat [test_logic::register_at $k {3 4 5} [dict create 3 $status 4 [expr {$now << 3 | 1}] 5 0]] trim $now]
    }} $codes $options]]
    set writes [lmap k {1 2 3 40 300 330} {expr {[test_logic::cycle_time $k] - 3.5e-9}}]
    set events [events writes $writes lock_rises [list [cycle_time 30] [cycle_time 140]] \
        standby_rises [list [cycle_time 50]] standby_falls [list [cycle_time 70]] end 3.61e-6]
    return [list $cycles $events]
}

test logic_judge_trim_override {
    set good {16 0 31 20 16 41 15 158 16 166 17 174 16 182 31 301 16 331}
    lassign [test_logic::override_trim $good] cycles events
    set result [logic::judge_trim_override $cycles $events]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures] {override_calibrated_code 16}
    # the override code kept after the release, as before the fix
    lassign [test_logic::override_trim {16 0 31 20 30 158 29 166 31 301}] cycles events
    expect_equal [test_logic::passed [logic::judge_trim_override $cycles $events]] {released one_code_a_step calibrated}
    lassign [test_logic::override_trim {16 0 31 20 16 41 15 158 17 166 31 301 17 331}] cycles events
    expect_equal [test_logic::passed [logic::judge_trim_override $cycles $events]] one_code_a_step
    lassign [test_logic::override_trim {16 0 31 20 16 41 15 158 16 166 31 301 15 331}] cycles events
    expect_equal [test_logic::passed [logic::judge_trim_override $cycles $events]] calibrated
    lassign [test_logic::override_trim {16 0 31 20 16 41 15 158 16 166 31 301 0 320 16 331}] cycles events
    expect_equal [test_logic::passed [logic::judge_trim_override $cycles $events]] {calibrated no_wrap}
    lassign [test_logic::override_trim {16 0 16 41 15 158 16 166 31 301 16 331}] cycles events
    expect_equal [test_logic::passed [logic::judge_trim_override $cycles $events]] override
    lassign [test_logic::override_trim $good status 60] cycles events
    expect_equal [test_logic::passed [logic::judge_trim_override $cycles $events]] no_wrap
    lassign [test_logic::override_trim $good] cycles events
    dict set events lock_rises [list [test_logic::cycle_time 30]]
    expect_equal [test_logic::passed [logic::judge_trim_override $cycles $events]] relock
    dict set events writes [lrange [dict get $events writes] 0 4]
    expect_equal [test_logic::passed [logic::judge_trim_override $cycles $events]] \
        {override released relock one_code_a_step calibrated no_wrap}
}

# ACQUIRE from cycle 30 in band 2, band 1 from cycle 38, lock at cycle 63.
proc test_logic::watchdog {path args} {
    set options [dict merge {codes 129 status 33 acquire 30} $args]
    set cycles [build 80 [list apply {{path options k} {
        foreach {band from} $path {
            if {$k >= $from} {
                set now $band
            }
        }
        set state [expr {$k < [dict get $options acquire] ? 2 : $k < 63 ? 3 : 4}]
        set status [expr {$k > 63 ? [dict get $options status] : 24}]
        set codes [expr {$k > 63 ? [dict get $options codes] : 130}]
        return [concat [test_logic::register_at $k {3 4 5} [dict create 3 $status 4 $codes 5 0]] band $now state $state]
    }} $path $options]]
    set lock [expr {[dict exists $args lock] ? [dict get $args lock] : [cycle_time 63] - 3.6e-9}]
    set events [events lock_rises [list $lock] tc_rises [tc_every 20e-9 5.5e-7 8e-7] end 8.1e-7]
    return [list $cycles $events]
}

test logic_judge_watchdog {
    lassign [test_logic::watchdog {2 0 1 38}] cycles events
    set result [logic::judge_watchdog $cycles $events 2 1 {8 8} tc]
    expect_equal [test_logic::passed $result] {}
    expect_equal [dict get $result figures] {tc_step_compares 8}
    expect_equal [test_logic::passed [logic::judge_watchdog $cycles $events 2 1 {9 29} lock]] at
    lassign [test_logic::watchdog {2 0 1 33}] cycles events
    expect_equal [test_logic::passed [logic::judge_watchdog $cycles $events 2 1 {8 8} tc]] at
    lassign [test_logic::watchdog {2 0 1 38} lock 3e-7] cycles events
    expect_equal [test_logic::passed [logic::judge_watchdog $cycles $events 2 1 {8 8} tc]] {step lock rate}
    lassign [test_logic::watchdog {2 0 1 38 0 45}] cycles events
    expect_equal [test_logic::passed [logic::judge_watchdog $cycles $events 2 1 {8 8} tc]] step
    lassign [test_logic::watchdog {2 0 1 38} codes 130] cycles events
    expect_equal [test_logic::passed [logic::judge_watchdog $cycles $events 2 1 {8 8} tc]] lock
    lassign [test_logic::watchdog {2 0 1 38} status 60] cycles events
    expect_equal [test_logic::passed [logic::judge_watchdog $cycles $events 2 1 {8 8} tc]] no_fail
    lassign [test_logic::watchdog {2 0}] cycles events
    expect_equal [test_logic::passed [logic::judge_watchdog $cycles $events 2 1 {8 8} tc]] {step at lock rate}
    lassign [test_logic::watchdog {2 0 1 38} acquire 100] cycles events
    expect_equal [test_logic::passed [logic::judge_watchdog $cycles $events 2 1 {8 8} tc]] {step at lock rate}
}

test logic_judge_wrapper_fails_every_check {
    set case {broken {one two} {judge_drift 500e-9}}
    set result [logic::judge $case {} {}]
    expect_equal [lmap check [dict get $result checks] {lrange $check 0 1}] {{one 0} {two 0}}
    set case {cal {one two} {judge_cal_fail {0 55}}}
    lassign [test_logic::cal_fail 400] cycles events
    set result [logic::judge $case $cycles $events]
    expect_equal [lmap check [dict get $result checks] {lrange $check 0 1}] {{one 0} {two 0}}
    expect_equal [lmap check [dict get [logic::failed_case $case "no table"] checks] {lindex $check 2}] {{no table} {no table}}
}

# RUNS

test logic_runs_are_whole {
    set parameters [model::parameters [file join $::repository model phemul.spice]]
    set runs [logic::runs $parameters]
    set names {}
    set checks 0
    foreach run $runs {
        lappend names [dict get $run name]
        foreach case [dict get $run cases] {
            incr checks [llength [lindex $case 1]]
        }
        logic::control [dict get $run steps]
    }
    set expected {cold_n5 cold_n6 cold_n7 cold_n8 cal_fail slow slow_3pct fast random_early
        standby_drift loss_of_lock trim_override tc_watchdog lock_watchdog override}
    expect_equal $names [lrange $expected 0 end]
    expect_equal $checks 90
}

test logic_decks_fill_every_placeholder {
    set parameters [model::parameters [file join $::repository model phemul.spice]]
    set folder [file join $::repository build tests logic_decks]
    set build [dict create osdi /nowhere/phemul.osdi library /nowhere/phemul_ctrl_cosim.so]
    foreach run [logic::runs $parameters] {
        set path [logic::deck $run [file join $folder [dict get $run name]] $build]
        set text [spice::read_file $path]
        if {[regexp {\$[A-Z]+} $text placeholder]} {
            error "[dict get $run name]: $placeholder left in the deck"
        }
        if {[string first "pre_osdi /nowhere/phemul.osdi" $text] < 0 || [string first /nowhere/phemul_ctrl_cosim.so $text] < 0} {
            error "[dict get $run name]: the build's libraries are not in the deck"
        }
        expect_equal [spice::read_file [file join $folder [dict get $run name] .spiceinit]] "set num_threads=1\n"
    }
}
