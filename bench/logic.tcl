set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root tcl spice.tcl]
source [file join $root tcl rtl.tcl]

namespace eval logic {
    variable root $::root
    variable vdd 1.8
    variable tref 10e-9
    variable first_edge 5e-9            ;# first rising reference edge
    variable sample_delay 4e-9          ;# pins and rd_data are read this long after each rising edge
    variable print_step 1e-9
    variable time_step 15e-12
    variable search_cycles 64
    variable pass_count [rtl::parameter PASS_COUNT [file join $::root model phemul_ctrl_cosim.v]]
    variable band0_count [rtl::parameter BAND0_COUNT [file join $::root model phemul_ctrl_cosim.v]]
    variable lock_limit 5e-6            ;# cold start or change of N, enable or write to lock
    variable relock_limit 20            ;# reference cycles from leaving standby to lock
    variable held_cycles 100            ;# codes unchanged after cal_fail
    variable frozen_cycles 30           ;# trim unchanged at the end of the random early case
    variable trim_period 8              ;# compares a trim step
    variable after_lock 10              ;# cycles a run goes on after lock before its next step
    variable rate_tolerance 0.05        ;# tc rate against the reference once locked
    variable window {0.6 1.2}
    variable supply_ends {1.71 1.89}
    variable drift_pct 5.0              ;# D, until the delay_line bench's drift_pct is at hand
    variable count_margin 0.005         ;# the model's ring against its curve, with room
    variable runs_at_once 4             ;# LOGIC_RUNS_AT_ONCE may lower it
    variable clock_gain 1e6             ;# V/(V s) of the clock activity sum
    variable gated_share 0.05           ;# clock activity of a gated cycle, share of one at half the supply
    variable lol_limit 10               ;# cycles from a standby exit to lol with the ring out of the window
    variable step_compares {tc 8 slower 30}    ;# compares after a preset at which the tc and slower rules act
    variable registers {CTRL 0 BAND 1 TRIM 2 STATUS 3 CODES 4 COUNT 5}
    variable states {BIAS 0 SEARCH 1 ALIGN 2 ACQUIRE 3 TRIM 4 LOCKED 5 STANDBY 6 FAIL 7}
}

proc logic::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq {}} {
        error "logic bench: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

# Values printed as "name = integer" in a simulation log; each name must
# appear exactly once.
proc logic::counts {text names} {
    set result {}
    foreach name $names {
        set matches [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $matches] != 2} {
            error "logic bench: [expr {[llength $matches] / 2}] lines of $name in the log, needs one"
        }
        set value [lindex $matches 1]
        if {![string is integer -strict $value] || $value < 0} {
            error "logic bench: $name is not a count: \"$value\""
        }
        dict set result $name $value
    }
    return $result
}

# One Icarus test of the logic: compile, run, and return its log.
proc logic::icarus {folder name sources} {
    variable root
    set files [list -f [file join $root rtl phemul_ctrl.f]]
    foreach source $sources {
        lappend files [file join $root $source]
    }
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$root' && iverilog -g2012 -o '$image' [join $files { }] > '$log.compile' 2>&1"} message]} {
        error "logic bench: iverilog failed on $name ($message); see $log.compile"
    }
    set status [catch {exec -ignorestderr sh -c "vvp -n '$image' > '$log' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "logic bench: $name failed ($message); see $log"
    }
    return $text
}

# MODEL BUILD
# The OSDI library and the logic's Verilator library are built in the bench's
# own folder, so that a run never picks up another checkout's build.
proc logic::build_model {folder} {
    variable root
    file mkdir $folder
    set osdi [file join $folder phemul.osdi]
    if {[catch {exec -ignorestderr sh -c "openvaf '[file join $root model va phemul.va]' -o '$osdi' > '$folder/openvaf.log' 2>&1"} message]} {
        error "logic bench: openvaf failed ($message); see $folder/openvaf.log"
    }

    # vlnggen stops when an inputs.h from an earlier build sits in its folder.
    set cosim [file join $folder cosim]
    file delete -force $cosim
    file mkdir $cosim
    set sources [list [file join $root model phemul_ctrl_cosim.v]]
    foreach line [split [spice::read_file [file join $root rtl phemul_ctrl.f]] \n] {
        if {[string trim $line] ne {}} {
            lappend sources [file join $root [string trim $line]]
        }
    }
    set log [file join $cosim vlnggen.log]
    if {[catch {exec -ignorestderr sh -c "cd '$cosim' && ngspice vlnggen -- -j 1 --top-module phemul_ctrl_cosim [join $sources { }] > '$log' 2>&1"} message]} {
        error "logic bench: vlnggen failed ($message); see $log"
    }
    set library [file join $cosim phemul_ctrl_cosim.so]
    foreach path [list $osdi $library] {
        if {![file isfile $path]} {
            error "logic bench: the model build left no $path"
        }
    }
    return [dict create osdi $osdi library $library]
}

# EXPECTED SEARCH

# Terminal counts of a band in one search window, with the ring at vpre.
proc logic::search_count {parameters band n} {
    variable tref
    variable search_cycles
    if {![string is integer -strict $n] || $n < 1} {
        error "logic::search_count: N must be a positive integer, got \"$n\""
    }
    set vpre [model::parameter $parameters phemul_vpre]
    return [expr {[model::ring_frequency $parameters $band $vpre] * $search_cycles * $tref / $n}]
}

# The bands the search may end on, the rule's band first: the slowest band
# whose count at vpre reaches the logic's threshold (band 0 its own). A count
# of whole terminal pulses reads the exact count rounded either way, so the
# next slower band may also pass when it lies within one count below its
# threshold. Empty when no band can pass.
proc logic::search_bands {parameters n} {
    variable pass_count
    variable band0_count
    set found {}
    set maybe {}
    foreach band {0 1 2 3 4 5 6 7} {
        set count [search_count $parameters $band $n]
        set needed [expr {$band == 0 ? $band0_count : $pass_count}]
        if {$count >= $needed} {
            set found $band
        } elseif {$count > $needed - 1 && $maybe eq {}} {
            set maybe $band
        }
    }
    set result {}
    if {$found ne {}} {
        lappend result $found
    }
    if {$maybe ne {} && ($found eq {} || $maybe == $found + 1)} {
        lappend result $maybe
    }
    return $result
}

# STIMULUS

# PWL sources that put each address of the list on rd_addr in turn, one a
# reference cycle, changing halfway between rising edges. The list repeats.
proc logic::read_sources {addresses} {
    variable tref
    variable vdd
    if {[llength $addresses] == 0} {
        error "logic::read_sources: no addresses"
    }
    foreach address $addresses {
        if {![string is integer -strict $address] || $address < 0 || $address > 7} {
            error "logic::read_sources: address \"$address\" is not 0 to 7"
        }
    }
    set period [expr {[llength $addresses] * $tref}]
    set lines {}
    foreach bit {2 1 0} {
        set previous [expr {(([lindex $addresses end] >> $bit) & 1) * $vdd}]
        set points [list 0 $previous]
        set slot 0
        foreach address $addresses {
            set next [expr {(($address >> $bit) & 1) * $vdd}]
            set start [expr {$slot * $tref}]
            if {$slot > 0} {
                lappend points [format %.4g $start] $previous
            }
            lappend points [format %.4g [expr {$start + 0.2e-9}]] $next
            set previous $next
            incr slot
        }
        lappend points [format %.4g $period] $previous
        lappend lines "Vrd_addr$bit rd_addr$bit 0 pwl([join $points { }]) r=0"
    }
    return $lines
}

# A seeded pseudo-random bit sequence, x^7 + x^6 + 1 (period 127).
proc logic::prbs {seed count} {
    if {![string is integer -strict $seed] || $seed < 1 || $seed > 127} {
        error "logic::prbs: seed must be 1 to 127, got \"$seed\""
    }
    if {![string is integer -strict $count] || $count < 0} {
        error "logic::prbs: count must be a whole number, got \"$count\""
    }
    set state $seed
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 127}]
        lappend bits $bit
    }
    return $bits
}

# A PWL source holding one bit a reference cycle, each changing 1 ns after
# its rising edge, as the detector's outputs do.
proc logic::bit_source {name node bits} {
    variable tref
    variable first_edge
    variable vdd
    set points [list 0 [expr {[lindex $bits 0] * $vdd}]]
    set cycle 0
    foreach bit $bits {
        set start [expr {$first_edge + $cycle * $tref + 1e-9}]
        lappend points [format %.6g $start] [lindex $points end] [format %.6g [expr {$start + 0.1e-9}]] [expr {$bit * $vdd}]
        incr cycle
    }
    return "$name $node 0 pwl([join $points { }])"
}

# Supply that moves the ring by D through its supply gain once the source
# drift_start holds the start time in microseconds: up to the top of the
# supply range, then down to its bottom.
proc logic::drift_supply {ramp hold} {
    variable vdd
    variable supply_ends
    lassign $supply_ends low high
    set points [list -1e7 $vdd 0 $vdd]
    set at 0.0
    foreach {length level} [list $ramp $high $hold $high [expr {2 * $ramp}] $low $hold $low] {
        set at [expr {$at + $length * 1e6}]
        lappend points [format %.6g $at] $level
    }
    lappend points 1e7 $low
    return [list "Vdrift drift_start 0 1e6" \
        "Bvdd vdd 0 v = pwl(time*1e6 - v(drift_start), [join $points {, }])"]
}

# Supply that ramps from vdd to a level over ramp seconds once the source
# step_start holds the start time in microseconds, and stays there.
proc logic::step_supply {level ramp} {
    variable vdd
    foreach {name value} [list level $level ramp $ramp] {
        if {![string is double -strict $value] || $value <= 0} {
            error "logic::step_supply: $name must be a positive number, got \"$value\""
        }
    }
    set points [list -1e7 $vdd 0 $vdd [format %.6g [expr {$ramp * 1e6}]] $level 1e7 $level]
    return [list "Vstep step_start 0 1e6" \
        "Bvdd vdd 0 v = pwl(time*1e6 - v(step_start), [join $points {, }])"]
}

# CONTROL STEPS
# A run is a list of steps, each a list:
#   at TIME                 run to an absolute time
#   cycles N                run N reference cycles
#   until CONDITION LIMIT {NODE LEVEL}
#                           run until the ngspice condition holds, for at most
#                           LIMIT seconds; a run that reaches its limit ends
#                           there, and one whose NODE rises above LEVEL on the
#                           way ends four cycles later
#   write REGISTER VALUE    one register write on the next rising edge
#   set SOURCE LEVEL        a pin to 0 or 1 on the next rising edge
#   start SOURCE            a source to the present time in microseconds
# Writes and pin changes land halfway between rising edges.

proc logic::write_bits {register value} {
    variable registers
    if {![dict exists $registers $register]} {
        error "logic::write_bits: no register $register"
    }
    if {![string is integer -strict $value] || $value < 0 || $value > 255} {
        error "logic::write_bits: value \"$value\" is not a byte"
    }
    set address [dict get $registers $register]
    set result {}
    foreach bit {2 1 0} {
        lappend result vwr_addr$bit [expr {($address >> $bit) & 1}]
    }
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend result vwr_data$bit [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Longest simulated time a list of steps may take.
proc logic::run_length {steps} {
    variable tref
    set length 0.0
    foreach step $steps {
        set arguments [lrange $step 1 end]
        switch -- [lindex $step 0] {
            at {
                set time [lindex $arguments 0]
                if {![string is double -strict $time]} {
                    error "logic::run_length: at needs a time, got \"$time\""
                }
                set length [expr {max($length, $time)}]
            }
            cycles {
                set count [lindex $arguments 0]
                if {![string is integer -strict $count] || $count < 1} {
                    error "logic::run_length: cycles needs a count, got \"$count\""
                }
                set length [expr {$length + $count * $tref}]
            }
            until {
                set limit [lindex $arguments 1]
                if {![string is double -strict $limit] || $limit <= 0} {
                    error "logic::run_length: until needs a limit, got \"$limit\""
                }
                set length [expr {$length + $limit}]
            }
            write - set {
                set length [expr {$length + 2 * $tref}]
            }
            start {}
            default {
                error "logic::run_length: unknown step \"[lindex $step 0]\""
            }
        }
    }
    return [expr {$length + $tref}]
}

# The control lines of a run. Every step after the first is skipped once the
# run has reached its end.
proc logic::control {steps} {
    variable tref
    variable vdd
    if {[llength $steps] == 0 || [lindex $steps 0 0] ne "at"} {
        error "logic::control: a run must begin with an at step"
    }
    set end [run_length $steps]
    set lines [list [format "let t_end = %.6g" $end] "let t_now = 0" "let t_ref = $tref"]
    set first 1
    set index 0
    foreach step $steps {
        set kind [lindex $step 0]
        set arguments [lrange $step 1 end]
        set body {}
        switch -- $kind {
            at {
                lassign $arguments time
                if {![string is double -strict $time]} {
                    error "logic::control: at needs a time, got \"$time\""
                }
                lappend body "let t_stop = [format %.6g $time]" "delete all" {stop when time > $&t_stop}
                lappend body {*}[advance first]
            }
            cycles {
                lassign $arguments count
                if {![string is integer -strict $count] || $count < 1} {
                    error "logic::control: cycles needs a count, got \"$count\""
                }
                lappend body "let t_stop = t_now + $count * t_ref" "delete all" {stop when time > $&t_stop}
                lappend body {*}[advance first]
            }
            until {
                lassign $arguments condition limit ending
                if {$condition eq {} || ![string is double -strict $limit] || $limit <= 0} {
                    error "logic::control: until needs a condition and a limit, got \"$arguments\""
                }
                lappend body "let t_limit = t_now + [format %.6g $limit]" "delete all" \
                    "stop when $condition" {stop when time > $&t_limit}
                if {$ending ne {}} {
                    lassign $ending node level
                    if {$node eq {} || ![string is double -strict $level]} {
                        error "logic::control: until ends on a node and a level, got \"$ending\""
                    }
                    lappend body "stop when v($node) > $level"
                }
                lappend body {*}[advance first]
                lappend body "if t_now > t_limit - 2 * t_ref" "let t_end = t_now" "end"
                # A run that ends early goes on four cycles, so that STATUS is read once more.
                if {$ending ne {}} {
                    lappend body "let ending = v($node)\[length(time) - 1\]" "if ending > $level" \
                        "let t_stop = t_now + 4 * t_ref" "delete all" {stop when time > $&t_stop} resume \
                        "let t_now = time\[length(time) - 1\]" "let t_end = t_now" "end"
                }
            }
            write - set {
                if {$kind eq "write"} {
                    set changes [write_bits {*}$arguments]
                    lappend changes vwr_en 1
                } else {
                    lassign $arguments source level
                    if {$level ni {0 1}} {
                        error "logic::control: set needs a level of 0 or 1, got \"$level\""
                    }
                    set changes [list $source $level]
                }
                lappend body "let t_stop = (floor(t_now / t_ref + 0.5) + 1) * t_ref" "delete all" {stop when time > $&t_stop}
                lappend body {*}[advance first]
                foreach {source level} $changes {
                    lappend body "alter $source dc = [expr {$level * $vdd}]"
                }
                if {$kind eq "write"} {
                    lappend body "let t_stop = t_stop + t_ref" "delete all" {stop when time > $&t_stop}
                    lappend body {*}[advance first]
                    lappend body "alter vwr_en dc = 0"
                }
            }
            start {
                lassign $arguments source
                lappend body "let t_start = t_now * 1e6" "alter $source dc = \$&t_start"
            }
            default {
                error "logic::control: unknown step \"$kind\""
            }
        }
        if {$index == 0} {
            lappend lines {*}$body
        } else {
            lappend lines "if t_now < t_end - t_ref" {*}[lmap line $body {string cat "  " $line}] "end"
        }
        incr index
    }
    return $lines
}

# Runs the simulation on to the stop just set: tran the first time, resume after.
proc logic::advance {first_name} {
    variable print_step
    variable time_step
    upvar 1 $first_name first
    if {$first} {
        set first 0
        set start [format "tran %g \$&t_end 0 %g" $print_step $time_step]
    } else {
        set start resume
    }
    return [list $start "let t_now = time\[length(time) - 1\]"]
}

# DECKS

proc logic::deck {run folder build} {
    variable root
    set template [spice::read_file [file join $root bench logic [dict get $run template].spice]]
    set parameters {}
    dict for {name value} [dict get $run parameters] {
        lappend parameters ".param $name=$value"
    }
    set supply [expr {[dict exists $run supply] ? [dict get $run supply] : [list "Vdd vdd 0 {vdd}"]}]
    set early [expr {[dict exists $run early] ? [dict get $run early] : {}}]
    set text [string map [list \
        {$ROOT} $root \
        {$LIBRARY} [dict get $build library] \
        {$OSDI} [dict get $build osdi] \
        {$PARAMETERS} [join $parameters \n] \
        {$SUPPLY} [join $supply \n] \
        {$READ} [join [read_sources [dict get $run read]] \n] \
        {$EARLY} $early \
        {$RUN} [join [control [dict get $run steps]] \n]] $template]
    file mkdir $folder
    set path [file join $folder [dict get $run name].spice]
    spice::write_file $path $text
    spice::write_file [file join $folder .spiceinit] "set num_threads=1\n"
    return $path
}

# READING A RUN

# A pin's level against the supply: 1, 0, or x between the two.
proc logic::bit {value supply} {
    set value [measure::to_double bit value $value]
    set supply [measure::to_double bit supply $supply]
    if {$supply <= 0} {
        error "logic::bit: supply $supply is not positive"
    }
    if {$value > 0.7 * $supply} {
        return 1
    }
    if {$value < 0.3 * $supply} {
        return 0
    }
    return x
}

# The state from the sum of its bits' levels, each from 0 to 1, or x when
# the sum is not within 0.2 of a state.
proc logic::state_code {value} {
    set value [measure::to_double state value $value]
    set code [expr {round($value)}]
    if {abs($value - $code) > 0.2 || $code < 0 || $code > 7} {
        return x
    }
    return $code
}

# Bits from the highest down as a number, or x when any bit is x.
proc logic::word {bits} {
    set value 0
    foreach bit $bits {
        if {$bit eq "x"} {
            return x
        }
        if {$bit ni {0 1}} {
            error "logic::word: \"$bit\" is not a bit"
        }
        set value [expr {2 * $value + $bit}]
    }
    return $value
}

# One record a reference cycle, read sample_delay after each rising edge from
# a table on the print step's grid: the time, supply, vctrl, the pins and
# clk_en as bits, the address on rd_addr and the data it gave, the band and
# trim in use, the state, and the clock activity sum.
proc logic::cycles {table} {
    variable tref
    variable first_edge
    variable sample_delay
    variable print_step
    set names {supply v(enable) v(standby) v(wr_en) v(lock) v(lol) vctrl clk_en state clock}
    foreach bit {2 1 0} {
        lappend names v(rd_addr$bit) band$bit
    }
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend names v(rd_data$bit)
    }
    foreach bit {4 3 2 1 0} {
        lappend names trim$bit
    }
    set time [measure::column $table time]
    set columns {}
    foreach name $names {
        dict set columns $name [measure::column $table $name]
    }

    set result {}
    set last [lindex $time end]
    for {set k 0} {1} {incr k} {
        set moment [expr {$first_edge + $k * $tref + $sample_delay}]
        if {$moment > $last} break
        set index [expr {round($moment / $print_step)}]
        if {$index >= [llength $time] || abs([lindex $time $index] - $moment) > 0.1 * $print_step} {
            error "logic::cycles: the table is not on a [expr {$print_step * 1e9}] ns grid near [format %.3g $moment] s"
        }
        set supply [lindex [dict get $columns supply] $index]
        set record [dict create k $k time $moment supply $supply vctrl [lindex [dict get $columns vctrl] $index] \
            clock [lindex [dict get $columns clock] $index]]
        foreach pin {enable standby wr_en lock lol} {
            dict set record $pin [bit [lindex [dict get $columns v($pin)] $index] $supply]
        }
        dict set record clk_en [bit [lindex [dict get $columns clk_en] $index] $supply]
        dict set record state [state_code [lindex [dict get $columns state] $index]]
        foreach {key pattern bits} {address v(rd_addr%d) 3 data v(rd_data%d) 8 band band%d 3 trim trim%d 5} {
            set levels {}
            for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
                lappend levels [bit [lindex [dict get $columns [format $pattern $bit]] $index] $supply]
            }
            dict set record $key [word $levels]
        }
        lappend result $record
    }
    if {[llength $result] == 0} {
        error "logic::cycles: the table ends before the first reference edge"
    }
    return $result
}

# Fields of a register's data byte, each x when the byte is.
proc logic::fields {register data} {
    switch -- $register {
        STATUS {set layout {lock 0 1 lol 1 1 cal_fail 2 1 state 3 3}}
        CODES {set layout {band 0 3 trim 3 5}}
        CTRL {set layout {nsel 0 2 band_override 2 1 trim_override 3 1}}
        BAND {set layout {band 0 3}}
        TRIM {set layout {trim 0 5}}
        COUNT {set layout {count 0 8}}
        default {error "logic::fields: no register $register"}
    }
    set result {}
    foreach {name shift width} $layout {
        dict set result $name [expr {$data eq "x" ? "x" : ($data >> $shift) & ((1 << $width) - 1)}]
    }
    return $result
}

# The reads of one register within [from, to]: a list of {time fields}.
proc logic::reads {cycles register {from -1} {to 1}} {
    variable registers
    if {![dict exists $registers $register]} {
        error "logic::reads: no register $register"
    }
    set address [dict get $registers $register]
    set result {}
    foreach record $cycles {
        set time [dict get $record time]
        if {$time < $from || $time > $to || [dict get $record address] ne $address} continue
        lappend result [list $time [fields $register [dict get $record data]]]
    }
    return $result
}

# Records within [from, to].
proc logic::between {cycles from to} {
    set result {}
    foreach record $cycles {
        set time [dict get $record time]
        if {$time >= $from && $time <= $to} {
            lappend result $record
        }
    }
    return $result
}

# Runs of equal values of one key: a list of {time value}, one a change.
proc logic::changes {cycles key} {
    set result {}
    foreach record $cycles {
        set value [dict get $record $key]
        if {[llength $result] == 0 || [lindex $result end 1] ne $value} {
            lappend result [list [dict get $record time] $value]
        }
    }
    return $result
}

# Edge times of a pin in the table, at half the nominal supply unless a
# level is given.
proc logic::edges {table pin edge {level {}}} {
    variable vdd
    if {$level eq {}} {
        set level [expr {$vdd / 2.0}]
    }
    return [measure::crossings [measure::column $table time] [measure::column $table $pin] $level $edge]
}

proc logic::first_after {times moment} {
    foreach time $times {
        if {$time > $moment} {
            return $time
        }
    }
    return {}
}

# Events of a run from its table.
proc logic::events {table} {
    set result {}
    foreach {name pin edge} {enable v(enable) rise lock_rises v(lock) rise lock_falls v(lock) fall
            writes v(wr_en) rise standby_rises v(standby) rise standby_falls v(standby) fall} {
        dict set result $name [edges $table $pin $edge]
    }
    set enable [dict get $result enable]
    if {[llength $enable] != 1} {
        error "logic::events: enable rose [llength $enable] times, needs once"
    }
    dict set result enable [lindex $enable 0]
    dict set result tc_rises [edges $table v(tc_half) rise 0.5]
    dict set result end [lindex [measure::column $table time] end]
    return $result
}

# Rate of tc within [from, to] from the rises of the flop it toggles, or an
# empty list when fewer than three rises fall inside.
proc logic::tc_rate {rises from to} {
    set inside {}
    foreach rise $rises {
        if {$rise >= $from && $rise <= $to} {
            lappend inside $rise
        }
    }
    if {[llength $inside] < 3} {
        return {}
    }
    return [expr {2.0 * [measure::frequency $inside]}]
}

# The check that tc runs at the reference rate, so that lock is not a false
# lock on a multiple of the reference period.
proc logic::rate_check {events from to} {
    variable tref
    variable rate_tolerance
    set rate [tc_rate [dict get $events tc_rises] $from $to]
    if {$rate eq {}} {
        return [check rate 0 "fewer than three tc toggles from [us $from] to [us $to] us"]
    }
    set error [expr {$rate * $tref - 1}]
    return [check rate [expr {abs($error) <= $rate_tolerance}] \
        "tc at [format %.2f [expr {$rate * 1e-6}]] MHz, [format %+.1f [expr {100 * $error}]]% from the reference"]
}

# CHECKS
# Each judge returns its checks as a list of {name passed detail} and its
# figures as name -> number, in a dict with keys checks and figures.

proc logic::check {name passed detail} {
    return [list $name [expr {$passed ? 1 : 0}] $detail]
}

proc logic::us {seconds} {
    return [format %.3f [expr {$seconds * 1e6}]]
}

# First read of a register after a moment, or an empty list.
proc logic::read_after {cycles register moment {to 1}} {
    set reads [reads $cycles $register $moment $to]
    if {[llength $reads] == 0} {
        return {}
    }
    return [lindex $reads 0 1]
}

proc logic::any_status {cycles field value from to} {
    foreach read [reads $cycles STATUS $from $to] {
        if {[dict get [lindex $read 1] $field] eq $value} {
            return 1
        }
    }
    return 0
}

# A search and lock from a moment (enable, or the write of a new N): lock
# within the limit, the band found one the rule allows, the search count
# that of that band, and no cal_fail or lol on the way.
proc logic::judge_lock {cycles events from to expected counts prefix} {
    variable tref
    variable lock_limit
    variable count_margin
    set lock [first_after [dict get $events lock_rises] $from]
    if {$lock ne {} && $lock > $to} {
        set lock {}
    }
    set checks {}
    set figures {}
    if {$lock eq {}} {
        set last {}
        foreach register {STATUS CODES COUNT} {
            set read [lindex [reads $cycles $register $from $to] end 1]
            lappend last "$register [expr {$read eq {} ? {not read} : $read}]"
        }
        lappend checks [check lock 0 "no lock after [us $from] us, last [join $last {, }]"]
        lappend checks [check lock_time 0 "no lock"]
    } else {
        # STATUS is registered on the edge that asserts lock, so it shows lock one cycle later.
        set status [read_after $cycles STATUS [expr {$lock + $tref}] $to]
        set locked [expr {$status ne {} && [dict get $status lock] eq 1}]
        lappend checks [check lock $locked "lock at [us $lock] us, STATUS [expr {$status eq {} ? {not read} : $status}]"]
        set time [expr {$lock - $from}]
        lappend checks [check lock_time [expr {$time <= $lock_limit}] "[us $time] us, limit [us $lock_limit] us"]
        dict set figures ${prefix}_us [us $time]
    }
    if {$lock eq {}} {
        lappend checks [check rate 0 "no lock"]
    } else {
        lappend checks [rate_check $events [expr {$lock - 4 * $tref}] $to]
    }

    set codes [expr {$lock eq {} ? {} : [read_after $cycles CODES $lock $to]}]
    if {$codes eq {}} {
        lappend checks [check band 0 "no CODES read after lock"]
    } else {
        set band [dict get $codes band]
        lappend checks [check band [expr {$band in $expected}] "band $band, the rule gives [join $expected { or }]"]
        dict set figures ${prefix}_band $band
    }

    set count [expr {$lock eq {} ? {} : [read_after $cycles COUNT $lock $to]}]
    if {$count eq {} || $codes eq {} || ![dict exists $counts [dict get $codes band]]} {
        lappend checks [check count 0 "no COUNT read after lock, or no band to compare it with"]
    } else {
        set read [dict get $count count]
        set exact [dict get $counts [dict get $codes band]]
        set allowed [expr {1 + $count_margin * $exact}]
        lappend checks [check count [expr {$read ne "x" && abs($read - $exact) < $allowed}] \
            "COUNT $read, [format %.2f $exact] at vpre"]
        dict set figures ${prefix}_count $read
    }

    set bad [expr {[any_status $cycles cal_fail 1 $from $to] || [any_status $cycles lol 1 $from $to]}]
    lappend checks [check no_fail [expr {!$bad}] [expr {$bad ? "cal_fail or lol read" : "neither cal_fail nor lol read"}]]
    return [dict create checks $checks figures $figures]
}

# The window of a cold start ends after_lock cycles after its first lock, by
# which time every register of the read rotation has been read.
proc logic::judge_cold_start {cycles events expected counts n} {
    variable tref
    variable after_lock
    set lock [lindex [dict get $events lock_rises] 0]
    set to [expr {$lock eq {} ? [dict get $events end] : $lock + $after_lock * $tref}]
    return [judge_lock $cycles $events [dict get $events enable] $to $expected $counts lock_n$n]
}

# A change of N while locked: the search reruns after the write and lock
# returns with the new ratio's band.
proc logic::judge_change {cycles events expected counts} {
    variable states
    set locked [lindex [dict get $events lock_rises] 0]
    set write [expr {$locked eq {} ? {} : [first_after [dict get $events writes] $locked]}]
    if {$write eq {}} {
        set checks [list [check search 0 "no write after the first lock"]]
        foreach name {lock lock_time rate band count no_fail} {
            lappend checks [check $name 0 "no write after the first lock"]
        }
        return [dict create checks $checks figures {}]
    }
    set end [dict get $events end]
    set searched [any_status $cycles state [dict get $states SEARCH] $write $end]
    set result [judge_lock $cycles $events $write $end $expected $counts change]
    dict set result checks [linsert [dict get $result checks] 0 \
        [check search $searched [expr {$searched ? "SEARCH read after the write" : "no SEARCH read after the write"}]]]
    return $result
}

# Standby while locked and its exit: the state reads STANDBY with lock low,
# lock returns within the limit, and the codes read in standby are the codes
# read after lock returns.
proc logic::judge_standby {cycles events} {
    variable states
    variable tref
    variable relock_limit
    set enter [lindex [dict get $events standby_rises] 0]
    set leave [lindex [dict get $events standby_falls] 0]
    set checks {}
    set figures {}
    if {$enter eq {} || $leave eq {} || $leave < $enter} {
        foreach name {standby relock codes_kept no_lol} {
            lappend checks [check $name 0 "standby did not rise and fall"]
        }
        return [dict create checks $checks figures $figures]
    }
    dict set figures standby_cycles [expr {round(($leave - $enter) / $tref)}]

    # Allow four cycles for the synchroniser and the state's own register.
    set settled [expr {$enter + 4 * $tref}]
    set inside [reads $cycles STATUS $settled $leave]
    set standby [expr {[llength $inside] > 0}]
    foreach read $inside {
        if {[dict get [lindex $read 1] state] ne [dict get $states STANDBY]} {
            set standby 0
        }
    }
    foreach record [between $cycles $settled $leave] {
        if {[dict get $record lock] ne 0} {
            set standby 0
        }
    }
    lappend checks [check standby $standby "[llength $inside] STATUS reads in standby, all STANDBY with lock low: [expr {$standby ? {yes} : {no}}]"]

    set lock [first_after [dict get $events lock_rises] $leave]
    if {$lock eq {}} {
        lappend checks [check relock 0 "no lock after standby"]
    } else {
        set relock [expr {($lock - $leave) / $tref}]
        lappend checks [check relock [expr {$relock <= $relock_limit}] \
            "[format %.1f $relock] cycles, limit $relock_limit"]
        dict set figures relock_cycles [format %.1f $relock]
    }

    set before [lindex [reads $cycles CODES $settled $leave] end 1]
    set after [expr {$lock eq {} ? {} : [read_after $cycles CODES $lock]}]
    set kept [expr {$before ne {} && $after ne {} && $before eq $after && [dict get $before band] ne "x"}]
    lappend checks [check codes_kept $kept "in standby [expr {$before eq {} ? {not read} : $before}], after [expr {$after eq {} ? {not read} : $after}]"]

    set lol [any_status $cycles lol 1 $enter [dict get $events end]]
    foreach record [between $cycles $enter [dict get $events end]] {
        if {[dict get $record lol] ne 0} {
            set lol 1
        }
    }
    lappend checks [check no_lol [expr {!$lol}] [expr {$lol ? "lol seen" : "no lol seen"}]]
    return [dict create checks $checks figures $figures]
}

# A calibration that can't succeed: cal_fail with the FAIL state, no lock,
# and codes that stay still for held_cycles after it.
proc logic::judge_cal_fail {cycles events counts} {
    variable states
    variable held_cycles
    variable count_margin
    set checks {}
    set figures {}
    set fail {}
    foreach read [reads $cycles STATUS] {
        lassign $read time status
        if {[dict get $status cal_fail] eq 1 && [dict get $status state] eq [dict get $states FAIL]} {
            set fail $time
            break
        }
    }
    lappend checks [check cal_fail [expr {$fail ne {}}] [expr {$fail eq {} ? "no STATUS read with cal_fail and FAIL" : "cal_fail read at [us $fail] us"}]]

    set locks [dict get $events lock_rises]
    lappend checks [check no_lock [expr {[llength $locks] == 0}] "[llength $locks] lock rises"]

    if {$fail eq {}} {
        lappend checks [check codes_held 0 "no cal_fail"]
    } else {
        set after [between $cycles $fail [dict get $events end]]
        set moved [expr {[llength [changes $after band]] != 1 || [llength [changes $after trim]] != 1}]
        set codes [lsort -unique [lmap read [reads $cycles CODES $fail] {lindex $read 1}]]
        if {[llength $codes] > 1} {
            set moved 1
        }
        set span [expr {[llength $after] - 1}]
        lappend checks [check codes_held [expr {!$moved && $span >= $held_cycles}] \
            "codes [expr {$moved ? {moved} : {still}}] over $span cycles after cal_fail, needs $held_cycles"]
        dict set figures cal_fail_us [us [expr {$fail - [dict get $events enable]}]]
        dict set figures held_cycles $span
    }

    set count [read_after $cycles COUNT [expr {$fail eq {} ? [dict get $events end] : $fail}]]
    if {$count eq {} || ![dict exists $counts 0]} {
        lappend checks [check count 0 "no COUNT read after cal_fail"]
    } else {
        set read [dict get $count count]
        set exact [dict get $counts 0]
        lappend checks [check count [expr {$read ne "x" && abs($read - $exact) < 1 + $count_margin * $exact}] \
            "COUNT $read, band 0 gives [format %.2f $exact] at vpre"]
        dict set figures cal_fail_count $read
    }
    return [dict create checks $checks figures $figures]
}

# Band steps in acquire: from band from_band, exactly one step to to_band,
# then lock with that band read back and no cal_fail.
proc logic::judge_step {cycles events from_band to_band prefix} {
    variable tref
    set checks {}
    set figures {}
    set release [lindex [dict get $events writes] end]
    set end [dict get $events end]
    set path [lmap change [changes [between $cycles $release $end] band] {lindex $change 1}]
    lappend checks [check step [expr {$path eq [list $from_band $to_band]}] "bands in use [join $path { then }], expected $from_band then $to_band"]
    dict set figures ${prefix}_steps [expr {[llength $path] - 1}]

    set lock [first_after [dict get $events lock_rises] $release]
    set codes [expr {$lock eq {} ? {} : [read_after $cycles CODES [expr {$lock + $tref}]]}]
    set locked [expr {$codes ne {} && [dict get $codes band] eq $to_band}]
    lappend checks [check lock $locked [expr {$lock eq {} ? "no lock" : "lock at [us $lock] us, CODES [expr {$codes eq {} ? {not read} : $codes}]"}]]
    if {$lock eq {}} {
        lappend checks [check rate 0 "no lock"]
    } else {
        lappend checks [rate_check $events [expr {$lock - 4 * $tref}] $end]
        dict set figures ${prefix}_lock_us [us [expr {$lock - [dict get $events enable]}]]
    }

    set failed [any_status $cycles cal_fail 1 $release $end]
    lappend checks [check no_runaway [expr {!$failed && [llength $path] <= 3}] \
        "[expr {[llength $path] - 1}] band steps, cal_fail [expr {$failed ? {read} : {not read}}]"]
    return [dict create checks $checks figures $figures]
}

# Random early once locked: the trim moves one code a step at most once a
# trim period, ends frozen in LOCKED, and lock holds throughout.
proc logic::judge_random_early {cycles events} {
    variable states
    variable trim_period
    variable frozen_cycles
    variable tref
    set checks {}
    set figures {}
    set lock [lindex [dict get $events lock_rises] 0]
    set end [dict get $events end]
    if {$lock eq {}} {
        foreach name {one_code_a_step moved frozen lock_held} {
            lappend checks [check $name 0 "no lock"]
        }
        return [dict create checks $checks figures $figures]
    }
    set after [between $cycles $lock $end]
    set steps [changes $after trim]
    set single 1
    foreach earlier [lrange $steps 0 end-1] later [lrange $steps 1 end] {
        lassign $earlier time_a code_a
        lassign $later time_b code_b
        if {"x" in [list $code_a $code_b] || abs($code_b - $code_a) != 1
                || $time_b - $time_a < ($trim_period - 0.5) * $tref} {
            set single 0
        }
    }
    set codes [lmap step $steps {lindex $step 1}]
    lappend checks [check one_code_a_step $single "trim codes [join $codes { }]"]
    lappend checks [check moved [expr {[llength $steps] > 1}] "[expr {[llength $steps] - 1}] trim steps"]
    dict set figures trim_steps [expr {[llength $steps] - 1}]
    dict set figures trim_final [lindex $codes end]

    set still [expr {($end - [lindex $steps end 0]) / $tref}]
    set status [lindex [reads $cycles STATUS $lock] end 1]
    set frozen [expr {$status ne {} && [dict get $status state] eq [dict get $states LOCKED] && $still >= $frozen_cycles}]
    lappend checks [check frozen $frozen "last step [format %.0f $still] cycles before the end, last STATUS [expr {$status eq {} ? {not read} : $status}]"]

    set held [expr {[llength [dict get $events lock_falls]] == 0 || [lindex [dict get $events lock_falls] end] < $lock}]
    set lol [any_status $cycles lol 1 $lock $end]
    foreach record $after {
        if {[dict get $record lol] ne 0} {
            set lol 1
        }
    }
    lappend checks [check lock_held [expr {$held && !$lol}] "lock [expr {$held ? {held} : {fell}}], lol [expr {$lol ? {seen} : {not seen}}]"]
    return [dict create checks $checks figures $figures]
}

# The ring moved by D both ways while locked, up to the fast end over one
# ramp, a hold, then to the slow end over two ramps and a hold: the supply
# reaches both ends, lock holds with no lol, vctrl stays inside the window,
# and it sits lower with the ring fast and higher with it slow.
proc logic::judge_drift {cycles events ramp hold} {
    variable vdd
    variable window
    variable supply_ends
    set checks {}
    set figures {}
    set end [dict get $events end]
    set start {}
    foreach record $cycles {
        if {abs([dict get $record supply] - $vdd) > 1e-3} {
            set start [dict get $record time]
            break
        }
    }
    if {$start eq {}} {
        foreach name {drift lock_held vctrl_window vctrl_follows} {
            lappend checks [check $name 0 "the supply never moved"]
        }
        return [dict create checks $checks figures $figures]
    }
    set after [between $cycles $start $end]
    set supplies [lmap record $after {dict get $record supply}]
    lassign $supply_ends low high
    set reached [expr {[tcl::mathfunc::max {*}$supplies] > $high - 1e-3 && [tcl::mathfunc::min {*}$supplies] < $low + 1e-3}]
    lappend checks [check drift $reached "supply [format %.3f [tcl::mathfunc::min {*}$supplies]] to [format %.3f [tcl::mathfunc::max {*}$supplies]] V"]

    set fell [first_after [dict get $events lock_falls] $start]
    set lol [any_status $cycles lol 1 $start $end]
    set low_lock 0
    foreach record $after {
        if {[dict get $record lol] ne 0} {
            set lol 1
        }
        if {[dict get $record lock] ne 1} {
            set low_lock 1
        }
    }
    set held [expr {$fell eq {} && !$low_lock}]
    lappend checks [check lock_held [expr {$held && !$lol}] \
        "lock [expr {$held ? {held} : {fell}}], lol [expr {$lol ? {seen} : {not seen}}]"]

    set vctrl [lmap record $after {dict get $record vctrl}]
    set least [tcl::mathfunc::min {*}$vctrl]
    set most [tcl::mathfunc::max {*}$vctrl]
    lassign $window bottom top
    lappend checks [check vctrl_window [expr {$least >= $bottom && $most <= $top}] \
        "vctrl [format %.3f $least] to [format %.3f $most] V, window $bottom to $top V"]
    dict set figures drift_vctrl_min [format %.4f $least]
    dict set figures drift_vctrl_max [format %.4f $most]

    set begin [dict get [lindex $after 0] vctrl]
    set fast [dict get [lindex [between $cycles $start [expr {$start + $ramp + $hold}]] end] vctrl]
    set slow [dict get [lindex $after end] vctrl]
    lappend checks [check vctrl_follows [expr {$fast < $begin && $begin < $slow}] \
        "vctrl [format %.3f $begin] V at the start, [format %.3f $fast] V with the ring fast, [format %.3f $slow] V slow"]
    return [dict create checks $checks figures $figures]
}

# Overrides and read-back after writes of CTRL, BAND, TRIM and, once locked,
# TRIM again: the registers read back, CODES shows the override codes, STATUS
# shows lock in LOCKED, and no search ran.
proc logic::judge_override {cycles events written} {
    variable states
    variable tref
    set checks {}
    set figures {}
    set end [dict get $events end]
    set writes [dict get $events writes]
    if {[llength $writes] != 4} {
        foreach name {registers codes status no_search} {
            lappend checks [check $name 0 "[llength $writes] writes, needs 4"]
        }
        return [dict create checks $checks figures $figures]
    }
    lassign $writes ctrl_write band_write trim_write again_write
    set settled [expr {$again_write + 2 * $tref}]

    set mismatches {}
    foreach {register value from to} [list \
            CTRL [dict get $written CTRL] $trim_write $end \
            BAND [dict get $written BAND] $trim_write $end \
            TRIM [dict get $written TRIM] $trim_write $again_write \
            TRIM [dict get $written TRIM_AGAIN] $settled $end] {
        set read [read_after $cycles $register $from $to]
        if {$read ne [fields $register $value]} {
            lappend mismatches "$register [expr {$read eq {} ? {not read} : $read}] after writing $value"
        }
    }
    lappend checks [check registers [expr {[llength $mismatches] == 0}] \
        [expr {[llength $mismatches] ? [join $mismatches {, }] : "CTRL, BAND and TRIM read back"}]]

    set lock [lindex [dict get $events lock_rises] 0]
    set first [expr {$lock eq {} ? {} : [read_after $cycles CODES $lock $again_write]}]
    set second [read_after $cycles CODES $settled $end]
    set band [dict get $written BAND]
    set passed [expr {$first eq [fields CODES [expr {[dict get $written TRIM] << 3 | $band}]]
        && $second eq [fields CODES [expr {[dict get $written TRIM_AGAIN] << 3 | $band}]]}]
    lappend checks [check codes $passed \
        "CODES [expr {$first eq {} ? {not read} : $first}] then [expr {$second eq {} ? {not read} : $second}]"]

    set status [expr {$lock eq {} ? {} : [lindex [reads $cycles STATUS $lock $end] end 1]}]
    set expected [dict create lock 1 lol 0 cal_fail 0 state [dict get $states LOCKED]]
    lappend checks [check status [expr {$status eq $expected}] "last STATUS [expr {$status eq {} ? {not read} : $status}]"]
    if {$lock ne {}} {
        dict set figures override_lock_us [us [expr {$lock - [dict get $events enable]}]]
    }

    set searched [any_status $cycles state [dict get $states SEARCH] 0 $end]
    lappend checks [check no_search [expr {!$searched}] [expr {$searched ? "SEARCH read" : "no SEARCH read"}]]
    return [dict create checks $checks figures $figures]
}

# CLOCK GATING

# Cycles within (from, to) in which clk_en is high or clk_out ran: the clock
# sum rose by more than gated_share of a cycle at half the supply.
proc logic::clock_cycles {cycles from to} {
    variable tref
    variable vdd
    variable clock_gain
    variable gated_share
    set limit [expr {$gated_share * $vdd / 2 * $tref * $clock_gain}]
    set count 0
    set previous {}
    foreach record $cycles {
        set time [dict get $record time]
        if {$time > $from && $time < $to && $previous ne {}} {
            set rise [expr {[dict get $record clock] - [dict get $previous clock]}]
            if {[dict get $record clk_en] ne 0 || $rise > $limit} {
                incr count
            }
        }
        set previous $record
    }
    return $count
}

# The check that the clock is gated from a moment until lock returns, and
# runs again in the cycles after it.
proc logic::gate_check {cycles from lock end} {
    variable after_lock
    variable tref
    if {$from eq {} || $lock eq {}} {
        return [check gated 0 "no loss of lock or no relock to judge the gate by"]
    }
    set ran [clock_cycles $cycles $from $lock]
    set resumed [clock_cycles $cycles [expr {$lock + $tref}] [expr {min($end, $lock + $after_lock * $tref)}]]
    return [check gated [expr {$ran == 0 && $resumed > 0}] \
        "$ran cycles with the clock running from [us $from] us to the relock, $resumed running after it"]
}

# Bands in use within [from, to], one entry a change.
proc logic::band_path {cycles from to} {
    return [lmap change [changes [between $cycles $from $to] band] {lindex $change 1}]
}

# The first record of a state within [from, to], or an empty list.
proc logic::first_state {cycles state from to} {
    foreach record [between $cycles $from $to] {
        if {[dict get $record state] eq $state} {
            return $record
        }
    }
    return {}
}

# A loss of lock while locked: lol rises with lock falling, the clock is
# gated until lock returns in the same band at the reference rate, and no
# cal_fail.
proc logic::judge_loss_of_lock {cycles events band} {
    variable tref
    set checks {}
    set figures {}
    set end [dict get $events end]
    set first [lindex [dict get $events lock_rises] 0]
    set lost {}
    if {$first ne {}} {
        foreach record [between $cycles $first $end] {
            if {[dict get $record lol] eq 1} {
                set lost $record
                break
            }
        }
    }
    if {$lost eq {}} {
        lappend checks [check lol 0 "no lol after the first lock"]
        set from {}
    } else {
        set from [dict get $lost time]
        lappend checks [check lol [expr {[dict get $lost lock] eq 0}] \
            "lol at [us $from] us with lock [dict get $lost lock]"]
    }
    set lock [expr {$from eq {} ? {} : [first_after [dict get $events lock_rises] $from]}]
    lappend checks [gate_check $cycles $from $lock $end]

    set codes [expr {$lock eq {} ? {} : [read_after $cycles CODES [expr {$lock + $tref}]]}]
    lappend checks [check relock [expr {$codes ne {} && [dict get $codes band] eq $band}] \
        [expr {$lock eq {} ? "no relock" : "relock [format %.0f [expr {($lock - $from) / $tref}]] cycles after lol, CODES [expr {$codes eq {} ? {not read} : $codes}]"}]]
    if {$lock eq {}} {
        lappend checks [check rate 0 "no relock"]
    } else {
        lappend checks [rate_check $events [expr {$lock - 4 * $tref}] $end]
        dict set figures lol_relock_cycles [format %.0f [expr {($lock - $from) / $tref}]]
    }
    set failed [any_status $cycles cal_fail 1 0 $end]
    lappend checks [check no_fail [expr {!$failed}] "cal_fail [expr {$failed ? {read} : {not read}}]"]
    return [dict create checks $checks figures $figures]
}

# Standby exit with the ring moved out of its band: lol within lol_limit
# cycles of the exit, one band step to to_band, lock there at the reference
# rate, the clock gated from the exit until then, and no cal_fail.
proc logic::judge_standby_drift {cycles events from_band to_band} {
    variable tref
    variable lol_limit
    set checks {}
    set figures {}
    set end [dict get $events end]
    set leave [lindex [dict get $events standby_falls] 0]
    if {$leave eq {}} {
        foreach name {lol step relock rate gated no_fail} {
            lappend checks [check $name 0 "standby did not fall"]
        }
        return [dict create checks $checks figures $figures]
    }
    set lost {}
    foreach record [between $cycles $leave $end] {
        if {[dict get $record lol] eq 1} {
            set lost [dict get $record time]
            break
        }
    }
    set after [expr {$lost eq {} ? {} : ($lost - $leave) / $tref}]
    lappend checks [check lol [expr {$after ne {} && $after <= $lol_limit}] \
        [expr {$after eq {} ? "no lol after the exit" : "lol [format %.1f $after] cycles after the exit, limit $lol_limit"}]]

    set path [band_path $cycles $leave $end]
    lappend checks [check step [expr {$path eq [list $from_band $to_band]}] \
        "bands in use [join $path { then }], expected $from_band then $to_band"]

    set lock [first_after [dict get $events lock_rises] $leave]
    set codes [expr {$lock eq {} ? {} : [read_after $cycles CODES [expr {$lock + $tref}]]}]
    lappend checks [check relock [expr {$codes ne {} && [dict get $codes band] eq $to_band}] \
        [expr {$lock eq {} ? "no relock" : "relock [format %.1f [expr {($lock - $leave) / $tref}]] cycles after the exit, CODES [expr {$codes eq {} ? {not read} : $codes}]"}]]
    if {$lock eq {}} {
        lappend checks [check rate 0 "no relock"]
    } else {
        lappend checks [rate_check $events [expr {$lock - 4 * $tref}] $end]
        dict set figures drift_relock_cycles [format %.1f [expr {($lock - $leave) / $tref}]]
    }
    lappend checks [gate_check $cycles $leave $lock $end]
    set failed [any_status $cycles cal_fail 1 0 $end]
    lappend checks [check no_fail [expr {!$failed}] "cal_fail [expr {$failed ? {read} : {not read}}]"]
    return [dict create checks $checks figures $figures]
}

# The trim codes around the override. Writes: the release of the first
# override, the second override and its release. The pump takes 31 under
# the first override, the centre code after its release, steps one code at
# a time from it after the relock, takes 31 again under the second override
# and the calibrated code after its release; no step between 0 and 31 and no
# cal_fail anywhere.
proc logic::judge_trim_override {cycles events} {
    variable tref
    set checks {}
    set figures {}
    set end [dict get $events end]
    set names {override released relock one_code_a_step calibrated no_wrap}
    set writes [dict get $events writes]
    set first [lindex [dict get $events lock_rises] 0]
    set leave [lindex [dict get $events standby_falls] 0]
    if {[llength $writes] != 6 || $first eq {} || $leave eq {}} {
        foreach name $names {
            lappend checks [check $name 0 "[llength $writes] writes, needs 6, with a lock and a standby exit"]
        }
        return [dict create checks $checks figures $figures]
    }
    lassign [lrange $writes 3 end] release again restore
    set settle [expr {2 * $tref}]
    set enter [lindex [dict get $events standby_rises] 0]

    set held [lsort -unique [lmap record [between $cycles $first $release] {dict get $record trim}]]
    lappend checks [check override [expr {$held eq {31}}] "trim [join $held { }] from lock to the release"]

    set centre [lsort -unique [lmap record [between $cycles [expr {$release + $settle}] $enter] {dict get $record trim}]]
    lappend checks [check released [expr {$centre eq {16}}] "trim [join $centre { }] after the release"]

    set lock [first_after [dict get $events lock_rises] $leave]
    set failed [any_status $cycles cal_fail 1 0 $end]
    lappend checks [check relock [expr {$lock ne {} && $lock < $again}] \
        [expr {$lock eq {} ? "no relock after standby" : "relock at [us $lock] us"}]]

    set steps [changes [between $cycles $leave $again] trim]
    set codes [lmap step $steps {lindex $step 1}]
    set single [expr {[lindex $codes 0] eq 16 && [llength $codes] > 1}]
    foreach earlier [lrange $codes 0 end-1] later [lrange $codes 1 end] {
        if {"x" in [list $earlier $later] || abs($later - $earlier) != 1} {
            set single 0
        }
    }
    lappend checks [check one_code_a_step $single "trim codes [join $codes { }] after the relock"]

    set calibrated [lindex $codes end]
    set under [lsort -unique [lmap record [between $cycles [expr {$again + $settle}] $restore] {dict get $record trim}]]
    set back [lsort -unique [lmap record [between $cycles [expr {$restore + $settle}] $end] {dict get $record trim}]]
    lappend checks [check calibrated [expr {$under eq {31} && $back eq [list $calibrated] && $calibrated ne 31}] \
        "trim [join $under { }] under the second override, [join $back { }] after it, calibrated $calibrated"]
    dict set figures override_calibrated_code $calibrated

    set wraps 0
    foreach earlier [lrange $cycles 0 end-1] later [lrange $cycles 1 end] {
        if {[lsort [list [dict get $earlier trim] [dict get $later trim]]] eq {0 31}} {
            incr wraps
        }
    }
    lappend checks [check no_wrap [expr {$wraps == 0 && !$failed}] \
        "$wraps steps between 0 and 31, cal_fail [expr {$failed ? {read} : {not read}}]"]
    return [dict create checks $checks figures $figures]
}

# A watchdog case: from from_band, handed to acquire, exactly one step to
# to_band with no lock before it, taken a number of compares after acquire
# began that lies within the range given, then lock at the reference rate
# and no cal_fail.
proc logic::judge_watchdog {cycles events from_band to_band range prefix} {
    variable tref
    variable states
    set checks {}
    set figures {}
    set end [dict get $events end]
    set start [first_state $cycles [dict get $states ACQUIRE] 0 $end]
    set moved {}
    if {$start ne {}} {
        foreach record [between $cycles [dict get $start time] $end] {
            if {[dict get $record band] ne $from_band} {
                set moved $record
                break
            }
        }
    }
    set path [band_path $cycles [expr {$start eq {} ? 0 : [dict get $start time]}] $end]
    set early_lock [expr {$moved ne {} && [first_after [dict get $events lock_rises] 0] ne {}
        && [first_after [dict get $events lock_rises] 0] < [dict get $moved time]}]
    lappend checks [check step [expr {$start ne {} && $path eq [list $from_band $to_band] && !$early_lock}] \
        [expr {$start eq {} ? "no ACQUIRE read" : "bands in use [join $path { then }], expected $from_band then $to_band, lock before the step: [expr {$early_lock ? {yes} : {no}}]"}]]

    if {$moved eq {}} {
        lappend checks [check at 0 "no band step"]
    } else {
        set compares [expr {[dict get $moved k] - [dict get $start k]}]
        lassign $range least most
        lappend checks [check at [expr {$compares >= $least && $compares <= $most}] \
            "step $compares compares after acquire began, expected $least to $most"]
        dict set figures ${prefix}_step_compares $compares
    }

    set lock [expr {$moved eq {} ? {} : [first_after [dict get $events lock_rises] [dict get $moved time]]}]
    set codes [expr {$lock eq {} ? {} : [read_after $cycles CODES [expr {$lock + $tref}]]}]
    lappend checks [check lock [expr {$codes ne {} && [dict get $codes band] eq $to_band}] \
        [expr {$lock eq {} ? "no lock after the step" : "lock at [us $lock] us, CODES [expr {$codes eq {} ? {not read} : $codes}]"}]]
    if {$lock eq {}} {
        lappend checks [check rate 0 "no lock"]
    } else {
        lappend checks [rate_check $events [expr {$lock - 4 * $tref}] $end]
    }
    set failed [any_status $cycles cal_fail 1 0 $end]
    lappend checks [check no_fail [expr {!$failed}] "cal_fail [expr {$failed ? {read} : {not read}}]"]
    return [dict create checks $checks figures $figures]
}

# CASES
# Runs share a cold start where a case needs lock first. Each run lists its
# cases with the names of their checks and the judge that makes them.

proc logic::scaled {parameters share} {
    set result {}
    foreach band {0 1 2 3 4 5 6 7} {
        foreach point {0 1 2 3} {
            set name phemul_f${band}_$point
            dict set result $name [format %.6g [expr {[model::parameter $parameters $name] * $share}]]
        }
    }
    return $result
}

proc logic::expectation {parameters overrides n} {
    set merged [dict merge $parameters $overrides]
    set counts {}
    foreach band {0 1 2 3 4 5 6 7} {
        dict set counts $band [search_count $merged $band $n]
    }
    return [list [search_bands $merged $n] $counts]
}

proc logic::runs {parameters} {
    variable drift_pct
    variable supply_ends
    variable vdd
    variable tref
    variable lock_limit
    variable after_lock
    variable step_compares
    set locked {v(lock) > 0.9}
    set failed {fail_level 0.5}
    set names(lock) {lock lock_time rate band count no_fail}
    set runs {}

    # COLD STARTS
    # N is written right after reset is released, and a run goes on into a
    # second case once locked. The ring's supply gain is set so that the
    # supply range moves it by D.
    set standby_cycles 280
    set ramp 500e-9
    set hold 100e-9
    set gain [format %.6g [expr {$drift_pct / 100.0 / ([lindex $supply_ends 1] - $vdd)}]]
    foreach n {5 6 7 8} {
        set overrides [expr {$n == 7 ? [dict create phemul_supply_gain $gain] : {}}]
        lassign [expectation $parameters $overrides $n] bands counts
        set steps [list {at 115e-9} [list write CTRL [expr {$n - 5}]] \
            [list until $locked [expr {$lock_limit + 0.2e-6}] $failed] [list cycles $after_lock]]
        set cases [list [list cold_start_n$n $names(lock) [list judge_cold_start $bands $counts $n]]]
        set run [dict create template ip parameters $overrides read {3 4 5}]
        switch -- $n {
            5 {
                lappend steps {set vstandby 1} [list cycles $standby_cycles] {set vstandby 0} \
                    [list until $locked 40e-8] [list cycles $after_lock]
                lappend cases [list standby {standby relock codes_kept no_lol} judge_standby]
            }
            7 {
                dict set run supply [drift_supply $ramp $hold]
                lappend steps {start vdrift} [list cycles [expr {round((3 * $ramp + 2 * $hold) / $tref) + 5}]]
                lappend cases [list drift {drift lock_held vctrl_window vctrl_follows} [list judge_drift $ramp $hold]]
            }
            8 {
                lassign [expectation $parameters {} 5] new_bands new_counts
                lappend steps {write CTRL 0} {cycles 5} [list until $locked [expr {$lock_limit + 0.1e-6}] $failed] \
                    [list cycles $after_lock]
                lappend cases [list change_n [list search {*}$names(lock)] [list judge_change $new_bands $new_counts]]
            }
        }
        dict set run name cold_n$n
        dict set run steps $steps
        dict set run cases $cases
        lappend runs $run
    }

    # CALIBRATION THAT CAN'T SUCCEED
    set overrides [scaled $parameters 0.6]
    lassign [expectation $parameters $overrides 8] bands counts
    if {[llength $bands]} {
        error "logic::runs: the scaled ring still passes the search in band $bands"
    }
    lappend runs [dict create name cal_fail template ip parameters $overrides read {3 4 5} \
        steps [list {at 115e-9} {write CTRL 3} {until {v(fail_level) > 0.5} 4e-6} {cycles 110}] \
        cases [list [list cal_fail {cal_fail no_lock codes_held count} [list judge_cal_fail $counts]]]]

    # BAND STEPS IN ACQUIRE
    # The band reaches acquire through the override (CTRL 7 is N = 8 with the
    # band override), which is released once acquire starts, so that the step
    # rules act on a band the search would never pick from a fixed curve.
    set acquire {v(state_code) > 2.5 when v(state_code) < 3.5}
    set handed [list {at 115e-9} {write CTRL 7} {write BAND 2} [list until $acquire 1e-6] {write CTRL 3}]
    # Band 2 runs 1% slow at vpre in one run, and 3% slow in the other, where
    # the error of a cycle lies outside the lock window.
    set vpre [model::parameter $parameters phemul_vpre]
    foreach {name slowness} {slow 0.01 slow_3pct 0.03} {
        set share [expr {(1 - $slowness) * 8 * 100e6 / [model::ring_frequency $parameters 2 $vpre]}]
        lappend runs [dict create name $name template ip parameters [scaled $parameters $share] read {3 4 5} \
            steps [list {*}$handed [list until $locked 1.5e-6 $failed] [list cycles $after_lock]] \
            cases [list [list $name {step lock rate no_runaway} [list judge_step 2 1 $name]]]]
    }

    # Band 2 stays fast down to the bottom of the window and below it, and
    # band 3 runs 5% fast at vpre.
    set overrides [dict create phemul_f2_0 860e6 phemul_f2_1 870e6 phemul_f2_2 880e6 phemul_f2_3 900e6]
    set share [expr {1.05 * 8 * 100e6 / [model::ring_frequency $parameters 3 $vpre]}]
    foreach point {0 1 2 3} {
        dict set overrides phemul_f3_$point [format %.6g [expr {[model::parameter $parameters phemul_f3_$point] * $share}]]
    }
    lappend runs [dict create name fast template ip parameters $overrides read {3 4 5} \
        steps [list {*}$handed [list until $locked 2e-6 $failed] [list cycles $after_lock]] \
        cases [list [list fast {step lock rate no_runaway} {judge_step 2 3 fast}]]]

    # RANDOM EARLY
    # Band 1 holds N = 8 inside the window at the typical parameters.
    set locked_state {v(state_code) > 4.5 when v(state_code) < 5.5}
    set steps [list {at 115e-9} {write CTRL 7} {write BAND 1} [list until $locked 1e-6] \
        [list until $locked_state 2.2e-6] {cycles 40}]
    set bits [prbs 93 [expr {int([run_length $steps] / $tref) + 1}]]
    lappend runs [dict create name random_early template core parameters {} read {3 4 5} \
        early [bit_source Vearly_random early_random $bits] steps $steps \
        cases [list [list random_early {one_code_a_step moved frozen lock_held} judge_random_early]]]

    # MODE CHANGES
    # Band 1 at N = 8 is handed to acquire as in the band-step runs, so that
    # lock comes without a search. The supply gain moves the ring 10% over
    # the 90 mV from vdd down to the bottom of the supply range.
    set low [lindex $supply_ends 0]
    set gain [format %.6g [expr {0.1 / ($vdd - $low)}]]
    set band1 [list {at 115e-9} {write CTRL 7} {write BAND 1} [list until $acquire 1e-6] {write CTRL 3} \
        [list until $locked 1e-6] [list cycles $after_lock]]

    # Band 1 runs 9.5% fast at vpre, so the ring 10% slower in standby
    # leaves it 1.5% slow there and band 0 must take over. A ring slower
    # than about 3% at vpre gives early compares, because sel then opens
    # after the reference edge, and reaches band 0 only through the lock
    # watchdog after a long slide.
    set overrides [scaled $parameters [expr {1.095 * 8 * 100e6 / [model::ring_frequency $parameters 1 $vpre]}]]
    dict set overrides phemul_supply_gain $gain
    lappend runs [dict create name standby_drift template ip parameters $overrides read {3 4 5} \
        supply [step_supply $low 100e-9] \
        steps [list {*}$band1 {set vstandby 1} {cycles 20} {start vstep} {cycles 60} {set vstandby 0} \
            [list until $locked 1e-6 $failed] [list cycles $after_lock]] \
        cases [list [list standby_drift {lol step relock rate gated no_fail} {judge_standby_drift 1 0}]]]

    # The ring steps 5% slower while locked, which band 1 still covers.
    lappend runs [dict create name loss_of_lock template ip parameters [dict create phemul_supply_gain $gain] \
        read {3 4 5} supply [step_supply [expr {$vdd - 0.5 * ($vdd - $low)}] 1e-9] \
        steps [list {*}$band1 {start vstep} {cycles 10} [list until $locked 1e-6 $failed] [list cycles $after_lock]] \
        cases [list [list loss_of_lock {lol gated relock rate no_fail} {judge_loss_of_lock 1}]]]

    # The trim override holds code 31 through the first lock (CTRL 15 is
    # N = 8 with both overrides) and is released before the trim has run. A
    # standby exit relocks and runs the trim, and a second override at 31 is
    # set and released once it is frozen.
    lappend runs [dict create name trim_override template ip parameters {} read {3 4 5} \
        steps [list {at 115e-9} {write TRIM 31} {write BAND 1} {write CTRL 15} [list until $locked 1e-6] \
            [list cycles $after_lock] {write CTRL 3} {cycles 5} {set vstandby 1} {cycles 10} {set vstandby 0} \
            [list until $locked 1e-6 $failed] [list until $locked_state 2e-6 $failed] [list cycles $after_lock] \
            {write CTRL 11} [list cycles $after_lock] {write CTRL 3} [list cycles $after_lock]] \
        cases [list [list trim_override {override released relock one_code_a_step calibrated no_wrap} judge_trim_override]]]

    # WATCHDOGS
    # In the tc run band 2 runs at 64% of its curve, so the terminal count
    # advances about five times in the first eight compares. In the lock run
    # band 2 runs 700 MHz at vpre and flattens to 390 MHz at the window's
    # bottom, so its early compares pull it into a lock at half the
    # reference rate, after the tc rule has passed it.
    set slow {}
    foreach point {0 1 2 3} {
        dict set slow phemul_f2_$point [format %.6g [expr {0.64 * [model::parameter $parameters phemul_f2_$point]}]]
    }
    set half {phemul_f2_0 390e6 phemul_f2_1 410e6 phemul_f2_2 600e6 phemul_f2_3 700e6}
    set tc [dict get $step_compares tc]
    set ranges [list tc [list $tc $tc] lock [list [expr {$tc + 1}] [expr {[dict get $step_compares slower] - 1}]]]
    foreach {name overrides} [list tc $slow lock $half] {
        lappend runs [dict create name ${name}_watchdog template ip parameters $overrides read {3 4 5} \
            steps [list {*}$handed [list until $locked 1.5e-6 $failed] [list cycles $after_lock]] \
            cases [list [list ${name}_watchdog {step at lock rate no_fail} \
                [list judge_watchdog 2 1 [dict get $ranges $name] $name]]]]
    }

    # OVERRIDES AND READ-BACK
    # CTRL 14 is N = 7 with both overrides. Band 2 holds 700 MHz inside its
    # window at the typical parameters, where band 3 ends at 690 MHz.
    set written {CTRL 14 BAND 2 TRIM 12 TRIM_AGAIN 20}
    lappend runs [dict create name override template ip parameters {} read {0 1 2 3 4 5} \
        steps [list {at 115e-9} {write CTRL 14} {write BAND 2} {write TRIM 12} [list until $locked 1e-6] \
            {cycles 12} {write TRIM 20} {cycles 12}] \
        cases [list [list override {registers codes status no_search} [list judge_override $written]]]]
    return $runs
}

# RUNNING
# ngspice runs in each run's own folder, at most runs_at_once together. The
# shell's times gives each run's CPU time.

proc logic::simulate {jobs} {
    variable runs_at_once
    variable queue
    variable running
    variable finished
    global env
    set most $runs_at_once
    if {[info exists env(LOGIC_RUNS_AT_ONCE)]} {
        set most $env(LOGIC_RUNS_AT_ONCE)
        if {![string is integer -strict $most] || $most < 1 || $most > $runs_at_once} {
            error "logic bench: LOGIC_RUNS_AT_ONCE must be 1 to $runs_at_once, got \"$most\""
        }
    }
    set queue $jobs
    set running 0
    set finished {}
    while {[llength $queue] && $running < $most} {
        start_next
    }
    while {$running > 0} {
        vwait logic::running
    }
    return $finished
}

proc logic::start_next {} {
    variable queue
    variable running
    lassign [lindex $queue 0] name folder deck
    set queue [lrange $queue 1 end]

    # One thread: the folder's .spiceinit sets num_threads, and OMP_NUM_THREADS holds OpenMP.
    set command "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b '[file tail $deck]' > run.log 2>&1; status=\$?; times > cpu.txt; exit \$status"
    set channel [open |[spice::shell_line $command] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list logic::job_done $name $channel]
    incr running
}

proc logic::job_done {name channel} {
    variable queue
    variable running
    variable finished
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set finished $name [list $status $message]
    if {[llength $queue]} {
        start_next
    }
    incr running -1
}

# A run's table, cycles and events, or an error that says why it can't be read.
proc logic::read_run {folder} {
    set table [measure::read_table [file join $folder table.txt]]
    return [list [cycles $table] [events $table]]
}

# The checks of a case, every one failed when its run could not be judged.
proc logic::judge {case cycles events} {
    lassign $case name names command
    if {[catch {logic::[lindex $command 0] $cycles $events {*}[lrange $command 1 end]} result]} {
        return [dict create checks [lmap check $names {list $check 0 "judge failed: $result"}] figures {}]
    }
    set got [lmap check [dict get $result checks] {lindex $check 0}]
    if {$got ne $names} {
        return [dict create checks [lmap check $names {list $check 0 "judge gave checks $got"}] figures {}]
    }
    return $result
}

proc logic::failed_case {case reason} {
    lassign $case name names
    return [dict create checks [lmap check $names {list $check 0 $reason}] figures {}]
}

# MAIN

proc logic::bench {folder} {
    variable root
    set build [build_model [file join $folder model]]
    set parameters [model::parameters [file join $root model phemul.spice]]
    set runs [runs $parameters]
    # The longest runs start first.
    set jobs {}
    foreach run $runs {
        set run_folder [file join $folder [dict get $run name]]
        file delete -force $run_folder
        lappend jobs [list [dict get $run name] $run_folder [deck $run $run_folder $build] [run_length [dict get $run steps]]]
    }
    set outcomes [simulate [lsort -real -decreasing -index 3 $jobs]]

    set unreadable 0
    set failures 0
    set checks 0
    set total_cpu 0.0
    set figures {}
    foreach run $runs {
        set name [dict get $run name]
        set run_folder [file join $folder $name]
        lassign [dict get $outcomes $name] status message
        set problem {}
        if {$status} {
            set problem "ngspice failed ($message); see $run_folder/run.log"
        } elseif {[catch {spice::read_file [file join $run_folder run.log]} text]} {
            set problem "no log: $text"
        } elseif {[regexp $spice::fatal $text line]} {
            set problem "ngspice reported \"[string trim $line]\"; see $run_folder/run.log"
        }
        if {[catch {read_run $run_folder} read]} {
            set unreadable 1
            if {$problem eq {}} {
                set problem $read
            }
        }
        if {[catch {model::cpu_seconds [spice::read_file [file join $run_folder cpu.txt]]} cpu]} {
            puts "run $name: no CPU time ($cpu)"
        } else {
            set total_cpu [expr {$total_cpu + $cpu}]
            dict set figures cpu_s_$name [format %.1f $cpu]
        }
        foreach case [dict get $run cases] {
            if {$problem ne {}} {
                set result [failed_case $case "run $name: $problem"]
            } else {
                set result [judge $case {*}$read]
            }
            foreach item [dict get $result checks] {
                lassign $item check passed detail
                incr checks
                if {!$passed} {
                    incr failures
                }
                puts "[expr {$passed ? {pass} : {FAIL}}] [lindex $case 0].$check: $detail"
            }
            set figures [dict merge $figures [dict get $result figures]]
        }
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts [format "cpu_s = %.1f" $total_cpu]
    puts "failures = $failures"
    puts "checks = $checks"
    return $unreadable
}

# RESET TEST AND UNIT BENCH
# The reset test counts output bits that are unknown with enable low and in
# the 20 cycles after it rises. The unit bench is the logic's own
# self-checking bench around a crude environment written in SystemVerilog;
# its failures are printed under their own name, apart from the bench that
# closes the loop around the model.
proc logic::main {} {
    set folder [file normalize [setting DIR]]
    file mkdir $folder
    set reset [counts [icarus $folder reset_test {tests/logic/reset_test.sv}] {reset_unknown release_unknown}]
    puts "reset_unknown = [expr {[dict get $reset reset_unknown] + [dict get $reset release_unknown]}]"
    puts "reset_unknown_in_reset = [dict get $reset reset_unknown]"
    puts "reset_unknown_after_release = [dict get $reset release_unknown]"

    set unit [counts [icarus $folder unit_test {tests/logic/mdll_env.sv tests/logic/unit_test.sv}] {failures checks}]
    puts "unit_failures = [dict get $unit failures]"
    puts "unit_checks = [dict get $unit checks]"

    if {[bench $folder]} {
        error "logic bench: a run could not be read"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr $message
        exit 1
    }
}
