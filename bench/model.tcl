set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loopgain.tcl]
source [file join $root bench offset.tcl]
source [file join $root model model.tcl]
source [file join $root tcl fit.tcl]

namespace eval model_bench {
    variable root $::root
    variable tref 10e-9
    variable tdelay 5e-9                ;# first reference rise
    variable phase 7.5e-9               ;# pins move this long after a reference rise, with the reference low
    variable step 20e-12                ;# largest time step of the model runs
    variable sample 100e-12             ;# spacing of the written table
    variable ratios {5 6 7 8}
    variable lock_limit 450             ;# cycles allowed from enable or a write to lock
    variable relock_limit 80            ;# and from a standby exit or a disturbance
    variable settle 8                   ;# cycles held after lock before the next case
    variable standby_cycles 1024
    variable phases 8
    variable mismatch 0.25              ;# DN this much weak at the trim's starting code
    variable decks_at_once 2
}

proc model_bench::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq {}} {
        error "model bench: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

# CHAIN
# A chain is one model run of cases one after another. The control block
# stops the run where a pin must move, reads the time, alters the source and
# resumes. Every pin moves at the same phase of the reference, so a write is
# sampled by exactly one reference rise. Each step is a list:
#   pin NAME LEVEL         set a pin, 0 or 1
#   write ADDRESS DATA     one register write, one reference cycle long
#   wait CYCLES            go on to the action phase CYCLES cycles ahead
#   mark NAME              print the time as mark_NAME
#   lock NAME LIMIT        wait for lock to rise, at most LIMIT cycles, then
#                          go on to the next action phase
#   settled NAME LIMIT     the same, for the logic leaving TRIM
#   shift DELAY            move every later reference edge by DELAY
#   late DELAY             move the next reference edge alone by DELAY
#   missing                drop the next reference edge
# lock and settled print mark_NAME and level_NAME, the lock level where they
# stopped, held_NAME and met_NAME, 1 where their condition held at the step's
# start and where it stopped, and codes_NAME, the rd_data levels a phase
# later. A condition that held at the start stops the run at once, so such a
# step counts as not reached. The table is written up to the planned end of
# the run, so rows after the last mark hold no simulation and are dropped.

proc model_bench::pulse {vdd delay high} {
    variable tref
    set edge 250e-12
    return [format "alter @vref\[pulse\] = \[ 0 %.4g %.6e %.4g %.4g %.6e %.6e \]" \
        [expr {$high ? $vdd : 0}] $delay $edge $edge [expr {$tref / 2 - $edge}] $tref]
}

proc model_bench::go {delay cycles} {
    variable tref
    variable phase
    return [list "let now = time\[length(time)-1\]" \
        [format "let next = %.6e + (floor((now - %.6e) / %.6e) + %d) * %.6e" \
            [expr {$delay + $phase}] [expr {$delay + $phase}] $tref $cycles $tref] \
        "delete all" "stop when time > \$&next" resume]
}

# After a lock or settled step the control block prints the time, the lock
# level and whether the condition held where the run stopped, then reads
# rd_data back at the next action phase, where it has settled.
proc model_bench::stopped {name delay condition} {
    set lines [list "let now = time\[length(time)-1\]" "let level = v(lock)\[length(time)-1\]" \
        "let met = [held $condition]" \
        "echo \"mark_$name = \$&now\"" "echo \"level_$name = \$&level\"" "echo \"met_$name = \$&met\"" \
        {*}[go $delay 1]]
    set levels {}
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend lines "let rd$bit = v(rd_data$bit)\[length(time)-1\]"
        lappend levels "\$&rd$bit"
    }
    lappend lines "echo \"codes_$name = [join $levels { }]\""
    return $lines
}

# The value of condition {NODE THRESHOLD} at the last time point, 1 or 0.
# Nutmeg takes ">" in a let for a redirection, so the test is gt.
proc model_bench::held {condition} {
    lassign $condition node threshold
    return "v($node)\[length(time)-1\] gt $threshold"
}

proc model_bench::control {steps vdd} {
    variable tref
    variable tdelay
    variable step
    variable sample
    set half [format %.4g [expr {$vdd / 2.0}]]
    set delay $tdelay
    set lines {}
    set total 0
    foreach entry $steps {
        set arguments [lassign $entry kind]
        switch -- $kind {
            pin {
                lassign $arguments name level
                if {$level ni {0 1}} {
                    error "model bench: pin $name level \"$level\" is not 0 or 1"
                }
                lappend lines "alter v${name} dc=[expr {$level ? $vdd : 0}]"
            }
            write {
                lassign $arguments address data
                if {![string is integer -strict $address] || $address < 0 || $address > 7
                        || ![string is integer -strict $data] || $data < 0 || $data > 255} {
                    error "model bench: write of \"$data\" to \"$address\" is not a register write"
                }
                foreach bit {2 1 0} {
                    lappend lines "alter vwr_addr$bit dc=[expr {($address >> $bit) & 1 ? $vdd : 0}]"
                }
                foreach bit {7 6 5 4 3 2 1 0} {
                    lappend lines "alter vwr_data$bit dc=[expr {($data >> $bit) & 1 ? $vdd : 0}]"
                }
                lappend lines "alter vwr_en dc=$vdd" {*}[go $delay 1] "alter vwr_en dc=0"
                incr total
            }
            wait {
                lassign $arguments cycles
                if {![string is integer -strict $cycles] || $cycles < 1} {
                    error "model bench: wait of \"$cycles\" cycles"
                }
                lappend lines {*}[go $delay $cycles]
                incr total $cycles
            }
            mark {
                lassign $arguments name
                lappend lines "let now = time\[length(time)-1\]" "echo \"mark_$name = \$&now\""
            }
            lock - settled {
                lassign $arguments name limit
                set condition [expr {$kind eq "lock" ? [list lock $half] : {x1.state0 0.5}}]
                lappend lines "let now = time\[length(time)-1\]" \
                    [format "let limit = now + %d * %.6e" $limit $tref] \
                    "let before = [held $condition]" "echo \"held_$name = \$&before\"" \
                    "delete all" "stop when v([lindex $condition 0]) > [lindex $condition 1]" \
                    "stop when time > \$&limit" resume {*}[stopped $name $delay $condition]
                incr total [expr {$limit + 1}]
            }
            shift - late {
                lassign $arguments moved
                lappend lines [pulse $vdd [expr {$delay + $moved}] 1]
                if {$kind eq "late"} {
                    lappend lines {*}[go $delay 1] [pulse $vdd $delay 1]
                    incr total
                } else {
                    set delay [expr {$delay + $moved}]
                }
            }
            missing {
                lappend lines [pulse $vdd $delay 0] {*}[go $delay 1] [pulse $vdd $delay 1]
                incr total
            }
            default {
                error "model bench: unknown step \"$kind\""
            }
        }
    }

    # the run is long enough for every limit, and stops when the chain ends
    set stop [expr {$tdelay + ($total + 4) * $tref}]
    set first [expr {$tdelay + $tref + $::model_bench::phase}]
    return [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "stop when time > %.6e" $first] \
        [format "tran %.4g %.6e 0 %.4g" $sample $stop $step] \
        {*}$lines "delete all" \
        "linearize v(x1.ref) v(lock) v(x1.win) v(x1.cal_fail) v(x1.vctrl)" \
        "let ref = v(x1.ref)" "let locked = v(lock)" "let win = v(x1.win)" "let cal_fail = v(x1.cal_fail)" \
        "let vctrl = v(x1.vctrl)" "wrdata chain.txt ref locked win cal_fail vctrl" \
        ".endc" ".end"]
}

# CHAIN FIGURES

# Marks, lock levels, conditions and read-back levels from the log of a
# chain: {marks {NAME time} levels {NAME volts} held {NAME 0|1} met {NAME 0|1}
# codes {NAME {rd_data7 .. rd_data0}}}.
proc model_bench::read_marks {text} {
    set result [dict create marks {} levels {} held {} met {} codes {}]
    foreach {key prefix} {marks mark levels level held held met met codes codes} {
        foreach {line name value} [regexp -all -inline -line "^${prefix}_(\\w+) = (.*)\$" $text] {
            if {[dict exists $result $key $name]} {
                error "model bench: ${prefix}_$name is printed twice"
            }
            set values [measure::numbers read_marks "${prefix}_$name" [string trim $value]]
            if {[llength $values] != ($key eq "codes" ? 8 : 1)} {
                error "model bench: ${prefix}_$name has [llength $values] values: \"$value\""
            }
            if {$key eq "codes"} {
                dict set result $key $name $values
            } elseif {$key ni {held met}} {
                dict set result $key $name [lindex $values 0]
            } elseif {[lindex $values 0] == 0 || [lindex $values 0] == 1} {
                dict set result $key $name [expr {int([lindex $values 0])}]
            } else {
                error "model bench: ${prefix}_$name is \"$value\", not 0 or 1"
            }
        }
    }
    if {[dict size [dict get $result marks]] == 0} {
        error "model bench: the log holds no marks"
    }
    return $result
}

proc model_bench::mark {marks name} {
    if {![dict exists $marks marks $name]} {
        error "model bench: no mark $name in the log"
    }
    return [dict get $marks marks $name]
}

# Whether the chain's lock or settled step NAME reached its condition, which
# did not hold at its start, and stopped with lock high.
proc model_bench::locked {marks name vdd} {
    foreach {key what} {levels "lock level" held "start condition" met "stop condition"} {
        if {![dict exists $marks $key $name]} {
            error "model bench: no $what for $name in the log"
        }
    }
    return [expr {![dict get $marks held $name] && [dict get $marks met $name]
        && [dict get $marks levels $name] > $vdd / 2.0}]
}

# Reference rises after start, up to and including stop.
proc model_bench::cycles_between {rises start stop} {
    set rises [measure::numbers cycles_between rises $rises]
    set start [measure::to_double cycles_between start $start]
    set stop [measure::to_double cycles_between stop $stop]
    if {$stop < $start} {
        error "model bench: cycles from $start to the earlier $stop"
    }
    set count 0
    foreach rise $rises {
        if {$rise > $start && $rise <= $stop} {
            incr count
        }
    }
    return $count
}

# The rows of a table up to and including time stop.
proc model_bench::until {table stop} {
    set time [measure::column $table time]
    set last [lsearch -sorted -real -bisect $time $stop]
    if {$last < 1} {
        error "model bench: the table ends before [format %.4g $stop] s"
    }
    set result {}
    dict for {name values} $table {
        dict set result $name [lrange $values 0 $last]
    }
    return $result
}

# What the logic samples on every falling reference edge: {time win lock},
# each flag 0 or 1, from the chain's table.
proc model_bench::samples {table vdd} {
    set time [measure::column $table time]
    set half [expr {$vdd / 2.0}]
    set win [measure::column $table win]
    set lock [measure::column $table locked]
    set result {}
    foreach fall [measure::crossings $time [measure::column $table ref] $half fall] {
        set index [expr {min([lsearch -sorted -real -bisect $time $fall] + 1, [llength $time] - 1)}]
        lappend result [list $fall [expr {[lindex $win $index] > $half}] [expr {[lindex $lock $index] > $half}]]
    }
    return $result
}

# Reference cycles from a disturbance at start until the logic's lock rule
# holds again: eight compares in a row within the window, all after start,
# with lock asserted at the last. Samples after stop belong to the next case.
# An error when the rule never holds again.
proc model_bench::recovery {rises samples start stop {run 8}} {
    set start [measure::to_double recovery start $start]
    set stop [measure::to_double recovery stop $stop]
    set count 0
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "model bench: sample \"$sample\" is not {time win lock}"
        }
        lassign $sample time win lock
        if {$time <= $start} continue
        if {$time > $stop} break
        set count [expr {$win ? $count + 1 : 0}]
        if {$count >= $run && $lock} {
            return [cycles_between $rises $start $time]
        }
    }
    error "model bench: no $run compares in a row within the window from [format %.4g $start] to [format %.4g $stop] s"
}

# BLOCKS AT THIS CORNER
# The ring grid, the inner points and the capacitance are the loop gain
# bench's runs. The pump is held at the mean lock voltage, the leakage at
# each lock voltage, and the PFD runs a short window sweep in the offset
# bench's deck.

namespace eval model_bench {
    variable levels {0.6 0.8 1.0 1.2}
    variable pfd_warm 6                 ;# compares dropped while the pump's bias lines settle
    variable pfd_skews {0}              ;# programmed skews, alternating to hold vctrl
    for {set skew 40} {$skew <= 400} {incr skew 40} {
        lappend pfd_skews [expr {$skew * 1e-12}] [expr {-$skew * 1e-12}]
    }
    # the window's early edge lies beyond -380 ps at ss; beyond +440 ps the fb
    # edge leaves the gate, so the early side alone, last
    for {set skew 440} {$skew <= 600} {incr skew 40} {
        lappend pfd_skews [expr {-$skew * 1e-12}]
    }
    # early clears between these at every corner, so they come after the
    # sweep and give its point to 10 ps
    variable pfd_early_skews {}
    for {set skew 100} {$skew <= 260} {incr skew 10} {
        lappend pfd_early_skews [expr {-$skew * 1e-12}]
    }
}

proc model_bench::leakage_deck {path volts vdd} {
    variable root
    set text [spice::read_file [file join $root bench model leakage.spice]]
    set body [string range $text 0 [expr {[string last .end $text] - 1}]]
    set lines [list [string trimright $body] ".include \"[setting HEADER]\"" ".include \"[setting NETLIST]\"" .control]
    set index 0
    foreach level $volts {
        lappend lines "alter vhold dc=$level" op "let leak_$index = i(vhold)" "print leak_$index" "destroy all"
        incr index
    }
    lappend lines .endc .end
    spice::write_file $path [join $lines \n]\n
    return $path
}

# The ring: tops and bottoms of every band, vpre, the search's bands and the
# inner points of those bands. Returns {vpre tops bottoms frequencies bands
# capacitances}, frequencies holding the four points of the measured bands.
proc model_bench::ring {folder vdd temperature} {
    variable levels
    variable ratios
    variable decks_at_once
    return [loopgain_bench::ring $folder $levels $ratios $vdd $temperature $decks_at_once]
}

# The four points of every band: measured where the search uses the band,
# else its ends with the inner points filled from the nearest measured band.
proc model_bench::curves {ring} {
    set measured [dict get $ring frequencies]
    set result {}
    foreach band $delay_line::bands {
        if {[dict exists $measured $band]} {
            dict set result $band [dict get $measured $band]
        } else {
            set nearest [fit::nearest_band $band [dict keys $measured]]
            dict set result $band [fit::fill_band [dict get $ring bottoms $band] [dict get $ring tops $band] \
                [dict get $measured $nearest]]
        }
    }
    return $result
}

# The PFD with the pump at code 16: the window sweep's compares, then the fine
# steps for early. Returns {overlap edges zero up down early}, zero and early
# at the PFD pins and up and down the charge slopes.
proc model_bench::pfd {level} {
    variable pfd_warm
    variable pfd_skews
    variable pfd_early_skews
    set slots [lrepeat $pfd_warm {0 16 warm}]
    lappend slots {*}[lmap skew $pfd_skews {list $skew 16}]
    lappend slots {*}[lmap skew $pfd_early_skews {list $skew 16}]
    set all [bench::used [bench::run pfd "PFD window, vctrl $level V, code 16" $level $slots]]
    set compares [lrange $all 0 [llength $pfd_skews]-1]
    set added [bench::added $compares]
    set skews [lmap compare $compares {expr {[dict get $compare programmed] + $added}}]
    # the charge line from the inner sweep alone, where it is linear in the skew
    set inner {}
    set charges {}
    foreach compare $compares skew $skews {
        if {abs([dict get $compare programmed]) <= 400e-12 + 1e-15} {
            lappend inner $skew
            lappend charges [dict get $compare charge]
        }
    }
    set slopes [fit::charge_slopes $inner $charges]
    set early [offset::clears_at [lmap compare $all {expr {[dict get $compare programmed] + $added}}] \
        [lmap compare $all {dict get $compare early}]]
    return [dict create overlap [bench::pulse $compares] \
        edges [offset::window $skews [lmap compare $compares {dict get $compare win}]] \
        zero [offset::zero_skew $inner $charges] up [dict get $slopes up] down [dict get $slopes down] early $early]
}

proc model_bench::blocks {folder vdd temperature} {
    variable ratios
    variable levels
    set ring [ring $folder $vdd $temperature]
    set curves [curves $ring]

    set locks {}
    foreach n $ratios {
        set band [dict get $ring bands $n]
        dict set locks $n [format %.4f [loopgain_bench::lock_point $levels [dict get $curves $band] [expr {$n / $::model_bench::tref}]]]
    }
    set middle [format %.4f [expr {[tcl::mathop::+ {*}[dict values $locks]] / double([llength $ratios])}]]

    lassign [spice::run_all [list [loopgain_bench::pump_deck [file join $folder pump.sp] [list $middle] $vdd] \
        [leakage_deck [file join $folder leakage.sp] [dict values $locks] $vdd]]] pump_log leakage_log
    lassign [lindex [loopgain_bench::pump_entries $pump_log [list $middle]] 0] unused up down
    set trim [fit::trim_line $down]
    set leakages {}
    set index 0
    foreach n [dict keys $locks] {
        dict set leakages $n [dict get [spice::values $leakage_log leak_$index] leak_$index]
        incr index
    }
    set pfd [pfd $middle]

    set parameters {}
    foreach band $delay_line::bands {
        foreach k {0 1 2 3} value [dict get $curves $band] {
            dict set parameters phemul_f${band}_$k [format %.6e $value]
        }
    }
    set overlap [dict get $pfd overlap]
    dict set parameters phemul_vpre [format %.5f [dict get $ring vpre]]
    dict set parameters phemul_supply_nominal $vdd
    dict set parameters phemul_pump_up [format %.5e $up]
    dict set parameters phemul_pump_dn16 [format %.5e [dict get $trim dn16]]
    dict set parameters phemul_pump_trim_step [format %.5e [dict get $trim step]]
    dict set parameters phemul_pump_leakage [format %.4e [dict get $leakages 8]]
    dict set parameters phemul_loop_capacitor [format %.5e [loopgain::interpolate $levels [dict get $ring capacitances] $middle]]
    dict set parameters phemul_pfd_overlap [format %.5e $overlap]
    dict set parameters phemul_pfd_window [format %.5e [fit::window_half [dict get $pfd edges]]]
    # The model's charge zero must lie where the transistors' does at code 16,
    # so the pump's share comes off with the currents the model is given, not
    # with the charge slopes (21.3 and 17.9 uA against 19.55 and 19.61 uA at tt).
    dict set parameters phemul_offset [format %.5e [fit::offset [dict get $pfd zero] $overlap \
        $up [dict get $trim dn16]]]
    dict set parameters phemul_early_offset [format %.5e [dict get $pfd early]]
    return [dict create parameters $parameters ring $ring locks $locks middle $middle leakages $leakages pfd $pfd up $up down $down]
}

# PARAMETER FILE

proc model_bench::write_parameters {path parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    spice::write_file $path [join $lines \n]\n
}

# Parameters of the model that no run here measures, so they keep the
# model's defaults. The window's ends are the design's, not a measurement.
proc model_bench::unmeasured {parameters} {
    variable root
    set defaults [model::parameters [file join $root model phemul.spice]]
    set result {}
    foreach name [dict keys $defaults] {
        if {![dict exists $parameters $name] && $name ni {phemul_logic_library phemul_vctrl_low phemul_vctrl_high}} {
            lappend result $name
        }
    }
    return $result
}

# CHAINS OF CASES
#   search_a   cold start at N = 8, change to 5, change to 8, a missing and a late reference edge
#   search_b   cold starts at N = 5, 6 and 7, with enable low between them
#   standby    band override at N = 8, standby of 1,024 cycles, then eight short standbys
#              with the reference shifted by k eighths of a ring period in the k-th
# The ring is locked to the reference when each short standby begins and drifts
# alike in each, so case k starts injection k eighths of a ring period away
# from the others.
#   mismatch   DN weak at code 16, band override at N = 8, lock and the trim to its end

proc model_bench::chains {band} {
    variable lock_limit
    variable relock_limit
    variable settle
    variable standby_cycles
    variable phases
    variable tref
    set override [list {pin enable 1} {mark on} {wait 2} [list write 1 $band] {write 0 7} [list lock start $lock_limit]]

    set search_a [list {pin enable 1} {mark on8} [list lock cold8 $lock_limit] [list wait $settle] \
        {mark write85} {write 0 0} {wait 2} [list lock change85 $lock_limit] [list wait $settle] \
        {mark write58} {write 0 3} {wait 2} [list lock change58 $lock_limit] [list wait $settle] \
        {mark missing} missing [list wait $relock_limit] \
        {mark late} {late 1e-9} [list wait $relock_limit] {mark end}]

    set search_b {}
    foreach n {5 6 7} {
        lappend search_b {pin enable 1} [list mark on$n] {wait 2} [list write 0 [expr {$n - 5}]] \
            [list lock cold$n $lock_limit] [list wait $settle] {pin enable 0} {wait 20}
    }
    lappend search_b {mark end}

    set standby [list {*}$override [list wait $settle] {mark enter} {pin standby 1} [list wait $standby_cycles] \
        {pin standby 0} {mark exit} [list lock relock $relock_limit] [list wait $settle]]
    for {set k 1} {$k <= $phases} {incr k} {
        lappend standby {pin standby 1} {wait 4} [list shift [expr {$k * $tref / 8 / $phases}]] {wait 4} \
            {pin standby 0} [list mark exit$k] [list lock phase$k $relock_limit] [list wait $settle]
    }
    lappend standby {mark end}

    set mismatch [list {*}$override {settled trimmed 250} [list wait $settle] {mark end}]
    return [dict create standby $standby search_a $search_a search_b $search_b mismatch $mismatch]
}

proc model_bench::chain_deck {path parameters steps vdd} {
    variable root
    set text [string trimright [spice::read_file [file join $root bench model logic.spice]]]
    append text \n [join [list "* MODEL" ".include \"[file join $root model phemul.spice]\"" \
        ".include \"$parameters\"" \
        ".param phemul_logic_library=\"[file join $root build cosim phemul_ctrl_cosim.so]\"" \
        ".param vdd=$vdd"] \n] \n
    set control [control $steps $vdd]
    append text [join [linsert $control 1 "pre_osdi [file join $root build osdi phemul.osdi]"] \n] \n
    spice::write_file $path $text
    return $path
}

# RUNS

# CPU time of this process and of its finished child processes so far, in
# seconds.
proc model_bench::cpu {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text] end]]
    # the list starts at the name's closing parenthesis, so field k of the file is index k - 2
    set ticks [tcl::mathop::+ {*}[lrange $fields 12 15]]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

# The shell line that runs one deck in its folder into DECK.log and then
# prints the shell's times. ngspice's stdout goes through a line buffer,
# since a block buffer splits echoed lines where its messages on stderr
# land in the same log.
proc model_bench::command {deck} {
    set folder [file dirname [file normalize $deck]]
    set log [file rootname [file tail $deck]].log
    return "cd '$folder' && stdbuf -oL ngspice -b '[file tail $deck]' > '$log' 2>&1; status=\$?; times; exit \$status"
}

# Runs the decks, at most decks_at_once at a time, each in its own folder.
# Returns the logs in the order of the decks and the CPU time of each (deck
# -> seconds, empty where the shell's times could not be read). Any failure
# raises an error once every run has ended.
proc model_bench::run_pool {decks} {
    variable decks_at_once
    variable pool
    set pool [dict create waiting $decks running 0 done {}]
    set errors {}
    while {[llength [dict get $pool waiting]] || [dict get $pool running]} {
        while {[dict get $pool running] < $decks_at_once && [llength [dict get $pool waiting]]} {
            set deck [lindex [dict get $pool waiting] 0]
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            set channel [open |[spice::shell_line [command $deck]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list model_bench::ended $channel $deck]
            dict incr pool running
        }
        vwait ::model_bench::pool
    }
    set logs {}
    foreach deck $decks {
        set log [file rootname $deck].log
        set status [dict get $pool done $deck]
        if {$status ne {}} {
            lappend errors "ngspice failed on $deck ($status); see $log"
            lappend logs {}
            continue
        }
        set text [spice::read_file $log]
        if {[regexp $spice::fatal $text line]} {
            lappend errors "ngspice reported \"[string trim $line]\" on $deck; see $log"
        }
        lappend logs $text
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
    return [list $logs [dict get $pool cpu]]
}

proc model_bench::ended {channel deck} {
    variable pool
    variable output
    append output($deck) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel} message] ? $message : {}}]
    dict set pool done $deck $status
    dict set pool cpu $deck [expr {[catch {model::cpu_seconds $output($deck)} seconds] ? {} : $seconds}]
    unset output($deck)
    dict incr pool running -1
}

# FIGURES OF THE CHAINS

# Band and trim read back at a lock step, as figures NAME_band and NAME_trim.
proc model_bench::codes_at {marks name vdd} {
    if {![dict exists $marks codes $name]} {
        return {}
    }
    set codes [model::codes [dict get $marks codes $name] $vdd]
    return [list band_$name [dict get $codes band] trim_$name [dict get $codes trim]]
}

# Figures of the four chains. results: chain -> {marks rises samples failed},
# with droop for standby. Returns {figures notes}: the figures in print
# order, and a line for each case that did not lock. When a cold start or
# change of N did not lock, lock_time_us is left out rather than printed
# short, and the bench fails.
proc model_bench::figures {results vdd} {
    variable phases
    variable relock_limit
    set figures {}
    set notes {}
    set failures 0
    set unlocked {}

    # COLD STARTS AND CHANGES OF N
    set times {}
    foreach {chain from name} {search_a on8 cold8 search_b on5 cold5 search_b on6 cold6 search_b on7 cold7
            search_a write85 change85 search_a write58 change58} {
        set marks [dict get $results $chain marks]
        if {![locked $marks $name $vdd]} {
            lappend unlocked $name
            continue
        }
        set time [expr {([mark $marks $name] - [mark $marks $from]) * 1e6}]
        lappend times $time
        dict set figures lock_${name}_us [format %.4f $time]
        set figures [dict merge $figures [codes_at $marks $name $vdd]]
    }

    # STANDBY AND INJECTION AT EIGHT PHASES
    set marks [dict get $results standby marks]
    set rises [dict get $results standby rises]
    set figures [dict merge $figures [codes_at $marks start $vdd]]
    set relock {}
    if {[locked $marks relock $vdd]} {
        set relock [cycles_between $rises [mark $marks exit] [mark $marks relock]]
    } else {
        incr failures
        lappend notes "standby exit: no lock within $relock_limit cycles"
    }
    dict set figures standby_droop_mv [format %.3f [expr {1e3 * [dict get $results standby droop]}]]
    set worst_phase {}
    for {set k 1} {$k <= $phases} {incr k} {
        if {[locked $marks phase$k $vdd]} {
            set cycles [cycles_between $rises [mark $marks exit$k] [mark $marks phase$k]]
            dict set figures relock_phase${k}_cycles $cycles
            set worst_phase [expr {$worst_phase eq {} ? $cycles : max($worst_phase, $cycles)}]
        } else {
            incr failures
            lappend notes "injection at phase $k: no lock within $relock_limit cycles"
        }
    }

    # MISSING AND LATE REFERENCE EDGE
    set marks [dict get $results search_a marks]
    set rises [dict get $results search_a rises]
    set samples [dict get $results search_a samples]
    foreach {name next} {missing late late end} {
        if {[catch {recovery $rises $samples [mark $marks $name] [mark $marks $next]} cycles]} {
            incr failures
            lappend notes "$name reference edge: $cycles"
        } else {
            dict set figures ${name}_relock_cycles $cycles
        }
    }

    # PUMP MISMATCH
    # Lock with the weak DN is one figure. The case fails when lock is lost
    # after it, or the logic ends in its failure state (the trim at an end).
    # Lock falls on the same clock edge as the state leaves TRIM for FAIL, so
    # the level where the step stopped is not enough and the compares up to
    # the end are read too.
    set marks [dict get $results mismatch marks]
    set rises [dict get $results mismatch rises]
    set trimmed [codes_at $marks trimmed $vdd]
    set figures [dict merge $figures $trimmed]
    set reasons {}
    if {[locked $marks start $vdd]} {
        dict set figures mismatch_lock_cycles [cycles_between $rises [mark $marks on] [mark $marks start]]
    } else {
        lappend reasons "no lock within $::model_bench::lock_limit cycles"
    }
    if {![locked $marks trimmed $vdd]} {
        lappend reasons "no lock where the logic left TRIM, or it did not leave TRIM"
    }
    set after [lmap sample [dict get $results mismatch samples] {
        lassign $sample time win lock
        if {$time <= [mark $marks trimmed] || $time > [mark $marks end]} continue
        set lock
    }]
    if {[llength $after] == 0} {
        lappend reasons "no compare after TRIM"
    } elseif {0 in $after} {
        lappend reasons "lock low at a compare after TRIM"
    }
    if {[dict get $results mismatch failed]} {
        set code [expr {[dict exists $trimmed trim_trimmed] ? " with the trim at code [dict get $trimmed trim_trimmed]" : ""}]
        lappend reasons "the logic set cal_fail$code"
    }
    if {[llength $reasons]} {
        incr failures
        lappend notes "pump mismatch: [join $reasons {, }]"
    }

    if {$worst_phase ne {}} {
        dict set figures inject_relock_cycles $worst_phase
    }
    dict set figures model_failures $failures
    if {$relock ne {}} {
        dict set figures relock_cycles $relock
    }
    if {[llength $unlocked]} {
        lappend notes "no lock within $::model_bench::lock_limit cycles after [join $unlocked {, }]"
    } else {
        dict set figures lock_time_us [format %.4f [tcl::mathfunc::max {*}$times]]
    }
    return [list $figures $notes]
}

# MAIN

proc model_bench::main {} {
    variable root
    variable mismatch
    foreach needed {build/osdi/phemul.osdi build/cosim/phemul_ctrl_cosim.so} {
        if {![file isfile [file join $root $needed]]} {
            error "model bench: no $needed (make osdi build/cosim/phemul_ctrl_cosim.so builds it)"
        }
    }
    set folder [file normalize [setting DIR]]
    file mkdir $folder
    set vdd [measure::to_double model SIGNOFF_VDD [setting VDD]]
    set temperature [measure::to_double model SIGNOFF_TEMP [setting TEMP]]
    set started [cpu]

    # BLOCKS
    set blocks [blocks $folder $vdd $temperature]
    set parameters [dict get $blocks parameters]
    set blocks_cpu [expr {[cpu] - $started}]
    dict for {name value} $parameters {
        puts "$name = $value"
    }
    dict for {n vlock} [dict get $blocks locks] {
        puts "band_n$n = [dict get $blocks ring bands $n]"
        puts "vlock_n$n = $vlock"
    }
    dict for {n leakage} [dict get $blocks leakages] {
        puts [format "leakage_n%d_pa = %.3f" $n [expr {$leakage * 1e12}]]
    }
    puts "vpump = [dict get $blocks middle]"
    puts "not measured: [join [unmeasured $parameters] { }]"

    # MODEL
    set nominal [file join $folder parameters.spice]
    write_parameters $nominal $parameters
    set weak [file join $folder mismatch.spice]
    write_parameters $weak [dict replace $parameters phemul_pump_dn16 \
        [format %.5e [expr {(1 - $mismatch) * [dict get $parameters phemul_pump_dn16]}]]]
    set band [dict get $blocks ring bands 8]
    set decks {}
    dict for {name steps} [chains $band] {
        file mkdir [file join $folder $name]
        lappend decks [chain_deck [file join $folder $name chain.spice] \
            [expr {$name eq "mismatch" ? $weak : $nominal}] $steps $vdd]
    }
    lassign [run_pool $decks] logs seconds

    set results {}
    foreach name [dict keys [chains $band]] deck $decks log $logs {
        set marks [read_marks $log]
        set table [until [measure::read_table [file join [file dirname $deck] chain.txt]] [mark $marks end]]
        set time [measure::column $table time]
        set failed [expr {[tcl::mathfunc::max {*}[measure::column $table cal_fail]] > 0.5}]
        set cpu [dict get $seconds $deck]
        if {$cpu ne {}} {
            puts [format "cpu_%s_s = %.1f" $name $cpu]
        }
        dict set results $name [dict create marks $marks failed $failed \
            rises [measure::crossings $time [measure::column $table ref] [expr {$vdd / 2.0}] rise] \
            samples [samples $table $vdd]]
        if {$name eq "standby"} {
            set vctrl [measure::column $table vctrl]
            set levels [lmap moment {enter exit} {lindex $vctrl [lsearch -sorted -real -bisect $time [mark $marks $moment]]}]
            dict set results standby droop [expr {[lindex $levels 0] - [lindex $levels 1]}]
        }
    }
    lassign [figures $results $vdd] figures notes
    foreach note $notes {
        puts $note
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    if {![dict exists $figures lock_time_us]} {
        error "model bench: a cold start or change of N did not lock"
    }
    set total [expr {[cpu] - $started}]
    puts [format "cpu_blocks_s = %.1f" $blocks_cpu]
    puts [format "cpu_model_s = %.1f" [expr {$total - $blocks_cpu}]]
    puts [format "cpu_s = %.1f" $total]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model_bench::main message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
