set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spice.tcl]

namespace eval loop {
    variable root $::root
    variable cells {refrx injmux dstage dlbias etspc_counter counter_switch pfd cpump lpf bias clkbuf}
    variable kit_lib {sky130A/libs.tech/combined/sky130.lib.spice}
    variable lock_limit_ps 20.0
    variable ring_run 16e-9         ;# length of a free-running ring run
    variable ring_skip 6e-9         ;# rises before this are dropped
    variable reference_first 1.125e-9    ;# middle of the deck's first reference rise
}

# FIGURES

# Compared cycles are those whose gate opens after the pump is enabled. Their
# phase error is taken at the mux output, where it acts on the output clock:
# the ring's own edge, carried through the mux's fb path, against the injected
# edge. The same compare at the PFD pins differs from it by the PFD's and the
# mux's path skews and is kept as pfd_offset_ps. The first compared cycle sets
# start_error_ps, given as a magnitude because a fast ring gives a negative
# error. The compare between start and the pump is the aligning one, whose
# wait at the mux sets align_error_ps.
proc loop::summarise {edges t_start pump_on t_end tref} {
    variable lock_limit_ps
    foreach name {gate ref fb mux clk} {
        if {![dict exists $edges $name]} {
            error "loop::summarise: no $name edges"
        }
        set $name [dict get $edges $name]
    }
    set gates {}
    set aligning {}
    foreach time $gate {
        if {$time > $pump_on} {
            lappend gates $time
        } elseif {$time > $t_start} {
            lappend aligning $time
        }
    }
    if {[llength $gates] == 0} {
        error "loop::summarise: no gate opens after the pump is enabled at $pump_on"
    }
    if {[llength $aligning] == 0} {
        error "loop::summarise: no gate opens between start at $t_start and the pump at $pump_on"
    }
    set align [lindex [measure::compared_errors [lrange $aligning 0 0] $ref $fb] 0]
    set errors [measure::injection_errors $gates $ref $fb $mux]
    if {[llength $errors] < 10} {
        error "loop::summarise: [llength $errors] compared cycles, needs at least 10"
    }
    set at_pfd [lrange [measure::compared_errors $gates $ref $fb] end-9 end]

    set last [lrange $errors end-9 end]
    set lock 0.0
    foreach value $last {
        set lock [expr {max($lock, abs($value))}]
    }
    set sorted [lsort -real $last]

    set window_start [expr {$t_end - 10 * $tref}]
    set late {}
    foreach time $clk {
        if {$time >= $window_start && $time <= $t_end} {
            lappend late $time
        }
    }
    set spread [measure::period_spread $late]
    set clock_frequency [measure::frequency $late]

    return [dict create \
        errors_ps [lmap value $errors {expr {$value * 1e12}}] \
        lock_error_ps [expr {$lock * 1e12}] \
        offset_ps [expr {[tcl::mathop::+ {*}$last] / 10.0 * 1e12}] \
        pfd_offset_ps [expr {[tcl::mathop::+ {*}$at_pfd] / [llength $at_pfd] * 1e12}] \
        wander_ps [expr {([lindex $sorted end] - [lindex $sorted 0]) * 1e12}] \
        start_error_ps [expr {abs([lindex $errors 0]) * 1e12}] \
        start_sign [expr {[lindex $errors 0] < 0 ? -1 : 1}] \
        align_error_ps [expr {$align * 1e12}] \
        dj_pp_ps [expr {$spread * 1e12}] \
        clk_mhz [expr {$clock_frequency / 1e6}] \
        locked [expr {$lock * 1e12 <= $lock_limit_ps}]]
}

# Time after t = 0 from which every fb period before start stays within
# tolerance of the last one.
proc loop::ring_settle {fb_rises t_start tolerance} {
    set before {}
    foreach time $fb_rises {
        if {$time < $t_start} {
            lappend before $time
        }
    }
    set lengths [measure::periods $before]
    if {[llength $lengths] < 4} {
        error "loop::ring_settle: [llength $lengths] ring periods before start, needs at least 4"
    }
    set final [lindex $lengths end]
    set settle [lindex $before 0]
    set index 0
    foreach length $lengths {
        if {abs($length - $final) > $tolerance} {
            set settle [lindex $before [expr {$index + 1}]]
        }
        incr index
    }
    return $settle
}

# DECKS

# Writes model/loop.spice into folder with its includes made absolute. With a
# setup that names a header and a netlist (the sign-off bench's), the models
# and every cell come from those two files. Otherwise every cell named in
# transistors comes from its schematic netlist, the rest from model/cells, and
# the kit's models of the setup's corner are added when a cell is a transistor
# one.
# A setup key supply replaces the value of the deck's Vdd source (for
# example a sin() around {vdd}); without it the deck keeps its DC supply.
# A setup key powerup makes the deck the power-up case (loop::powerup_lines).
# A setup key core names a file included in place of spice/mdll_core.spice
# (a bench's own copy of the core), and a key vectors lists vectors added to
# the deck's save and wrdata lines. A logic key trim_override of 0 leaves the
# trim to the logic's own steps.
proc loop::write_deck {folder transistors params {setup {}}} {
    variable root
    variable cells
    variable kit_lib
    set setup [dict merge {corner tt temperature 27} $setup]
    set signoff [dict exists $setup header]
    if {$signoff} {
        # The deck's own vdd would override the header's, so the corner's must be given.
        if {![dict exists $params vdd]} {
            error "loop::write_deck: a sign-off deck needs the corner's vdd among its parameters"
        }
        set transistors $cells
        foreach name {header netlist} {
            if {![dict exists $setup $name] || ![file isfile [dict get $setup $name]]} {
                error "loop::write_deck: no $name file"
            }
        }
    }
    foreach cell $transistors {
        if {$cell ni $cells} {
            error "loop::write_deck: unknown cell $cell"
        }
        set netlist [file join $root build xschem $cell.spice]
        if {!$signoff && ![file isfile $netlist]} {
            error "loop::write_deck: no netlist $netlist (make build/xschem/$cell.spice)"
        }
    }

    set channel [open [file join $root model loop.spice] r]
    set lines [split [read $channel] \n]
    close $channel

    set core [expr {[dict exists $setup core] ? [dict get $setup core] : {}}]
    if {[dict exists $setup core] && ![file isfile $core]} {
        error "loop::write_deck: no core file \"$core\""
    }
    set vectors [expr {[dict exists $setup vectors] ? [dict get $setup vectors] : {}}]

    set logic [expr {[dict exists $setup logic] ? [dict get $setup logic] : {}}]
    if {$logic ne {}} {
        foreach name {n band trim} {
            if {![dict exists $logic $name]} {
                error "loop::write_deck: the logic needs its $name"
            }
        }
        foreach needed [list [file join $root build osdi phemul.osdi] [file join $root build cosim phemul_ctrl_cosim.so]] {
            if {![file isfile $needed]} {
                error "loop::write_deck: no $needed for the logic (make osdi build/cosim/phemul_ctrl_cosim.so)"
            }
        }
    }

    set powerup [expr {[dict exists $setup powerup] ? [dict get $setup powerup] : {}}]
    if {$powerup ne {} && ($logic eq {} || [dict exists $setup supply])} {
        error "loop::write_deck: the power-up case needs the logic and ramps its own supply"
    }

    set output [list [lindex $lines 0]]
    if {$signoff} {
        lappend output ".include [dict get $setup header]" ".include [dict get $setup netlist]"
    } else {
        if {[llength $transistors] > 0} {
            set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
            lappend output ".lib [file join $pdk $kit_lib] [dict get $setup corner]"
        }
        lappend output ".temp [dict get $setup temperature]"
    }
    set supply [expr {[dict exists $setup supply] ? [string trim [dict get $setup supply]] : {}}]
    if {[dict exists $setup supply] && $supply eq {}} {
        error "loop::write_deck: the supply is empty"
    }
    set supplied 0
    set seen {}
    foreach line [lrange $lines 1 end] {
        if {$supply ne {} && [regexp {^Vdd\s+vdd\s+0\s} $line]} {
            set line "Vdd vdd 0 $supply"
            incr supplied
        }
        if {$logic ne {}} {
            # The logic drives the codes, start, pump_en, clk_en and stop in place
            # of the deck's sources, and its vectors go into the written data.
            set first [lindex [split [string trim $line]] 0]
            if {[regexp {^[VR](nsel|band|trim)\d$} $first] || $first in {Vclk_en Rclk_en Vstart Rstart Vpump_en Rpump_en Vstop Rstop}} {
                continue
            }
            if {$line eq "* CORE"} {
                set extra [expr {[dict exists $logic trim_override] ? [list [dict get $logic trim_override]] : {}}]
                lappend output {*}[logic_lines [dict get $logic n] [dict get $logic band] [dict get $logic trim] {*}$extra] ""
            } elseif {$line eq ".control"} {
                lappend output $line "pre_osdi [file join $root build osdi phemul.osdi]"
                continue
            } elseif {[string match "wrdata loop.txt *" $line] || [string match "save v(xcore.ref) *" $line]} {
                append line " v(lock) v(lol) v(cal_fail) v(state2) v(state1) v(state0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(start)"
            }
        }
        if {$vectors ne {} && ([string match "wrdata loop.txt *" $line] || [string match "save v(xcore.ref) *" $line])} {
            append line " [join $vectors { }]"
        }
        if {$core ne {} && $line eq ".include spice/mdll_core.spice"} {
            lappend output ".include [file normalize $core]"
            continue
        }
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set cell [file rootname [file tail $path]]
            if {[string match model/cells/* $path] && $cell in $transistors} {
                if {$signoff} continue
                set path [file join build xschem $cell.spice]
            }
            set line ".include [file join $root $path]"
        } elseif {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $params $name]} {
            set line ".param $name=[dict get $params $name]"
            lappend seen $name
        }
        lappend output $line
    }
    foreach name [dict keys $params] {
        if {$name ni $seen} {
            error "loop::write_deck: the deck has no parameter $name"
        }
    }
    if {$supply ne {} && $supplied != 1} {
        error "loop::write_deck: the deck has $supplied Vdd sources for the supply, expected one"
    }

    if {$powerup ne {}} {
        set output [powerup_lines $output [dict get $logic n] [dict get $logic band] [dict get $logic trim] $powerup]
    }

    file mkdir $folder
    set channel [open [file join $folder loop.spice] w]
    puts $channel [join $output \n]
    close $channel
    if {!$signoff} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $channel
    }
}

# THE LOGIC IN THE LOOP RUN
# phemul_ctrl through d_cosim, on the same input and output vectors as the
# model's top level, drives the codes, start, pump_en, clk_en and the ring's
# stop and reads tc, early and win from the core. The deck's timing asks start
# at 21.5 ns and pump_en at 36.5 ns. The logic gives them on the received
# reference's rising edge at 21.15 ns and, after the align compare at
# 31.15 ns, its falling edge at 36.15 ns, if its last start-up write is
# followed by exactly 16 more edges before 11.15 ns. Its clock is therefore a
# burst of 22 edges 0.4 ns apart, then the received reference from 10 ns:
#   edges 1 and 2   release reset
#   edge 3          CTRL: the other ratio, both overrides
#   edges 4 and 5   BAND and TRIM: the run's codes
#   edge 6          CTRL: this ratio, both overrides; the change of N
#                   restarts the bias step
#   edges 7 to 22   the first 16 cycles of the bias step
#   11.15 ns        the bias step ends; with the band override the logic goes
#                   to align, which starts the ring at 21.15 ns
# The trim stays under override at the written code, as a finished trim
# leaves it, so the logic that acts in the compared cycles is the acquire
# rules, the lock count, loss of lock and clk_en. The burst runs the bias step
# short: the transistor bias is on from the operating point. ring_stop is high
# in reset, so the ring is let go on edge 3 and gives its first fb rise about
# 7 ns into the run, within about 0.1% of its settled period by start. bias_en and
# preset stay with the deck, so vctrl starts from its initial condition, the
# loop run's preset point, in place of the logic's preset to vpre; the pull-in
# from vpre is the model's.
# With trim_override 0 both CTRL writes leave the trim override clear, so the
# trim restarts at its centre code with the change of N and steps from early
# once lock is asserted.
proc loop::logic_lines {n band trim {trim_override 1}} {
    foreach {name value low high} [list n $n 5 8 band $band 0 7 trim $trim 0 31 trim_override $trim_override 0 1] {
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            error "loop::logic_lines: $name \"$value\" is not an integer from $low to $high"
        }
    }
    set period 0.4e-9
    set first 0.2e-9
    set edge 20e-12
    set nsel [expr {$n - 5}]
    set other [expr {$nsel ^ 1}]
    # edge number, address, data
    set overrides [expr {$trim_override ? 0xC : 0x4}]
    set writes [list 3 0 [expr {$overrides | $other}] 4 1 $band 5 2 $trim 6 0 [expr {$overrides | $nsel}]]
    set burst {0 0}
    for {set index 0} {$index < 22} {incr index} {
        set rise [expr {$first + $index * $period}]
        lappend burst $rise 0 [expr {$rise + $edge}] 1 [expr {$rise + $period / 2}] 1 [expr {$rise + $period / 2 + $edge}] 0
    }
    lappend burst 1 0
    set lines [list "* LOGIC" \
        "* phemul_ctrl through d_cosim: see loop::logic_lines for its clock and" \
        "* writes. Inputs are read against half the supply." \
        "Vburst burst 0 pwl([join [lmap value $burst {format %.4g $value}] { }])"]
    lappend lines "Blclk lclk 0 v = time < 10e-9 ? v(burst) * v(vdd) : v(xcore.ref)"
    lappend lines "Venable enable_level 0 pwl(0 0 0.1n 0 0.12n 1)"
    # each write holds its values from half a period before its edge to half
    # after; a pin changes only where its value does
    set pins [list wr_en wr_addr2 wr_addr1 wr_addr0]
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend pins wr_data$bit
    }
    set slots [dict create]
    foreach {number address data} $writes {
        dict set slots $number wr_en 1
        foreach bit {2 1 0} {
            dict set slots $number wr_addr$bit [expr {($address >> $bit) & 1}]
        }
        foreach bit {7 6 5 4 3 2 1 0} {
            dict set slots $number wr_data$bit [expr {($data >> $bit) & 1}]
        }
    }
    foreach pin $pins {
        set points {0 0}
        set level 0
        for {set number 1} {$number <= 22} {incr number} {
            set value [expr {[dict exists $slots $number] ? [dict get $slots $number $pin] : 0}]
            if {$value != $level} {
                set change [expr {$first + ($number - 1.5) * $period}]
                lappend points $change $level [expr {$change + $edge}] $value
                set level $value
            }
        }
        lappend lines "V$pin ${pin}_level 0 pwl([join [lmap value $points {format %.4g $value}] { }] 1 $level)"
    }
    # standby is low and rd_addr reads CODES
    foreach {pin value} {standby 0 rd_addr2 1 rd_addr1 0 rd_addr0 0} {
        lappend lines "V$pin ${pin}_level 0 $value"
    }
    lappend lines "Ehalf half 0 vdd 0 0.5" "Elclk nlclk 0 lclk half 1" "Etc ntc 0 tc half 1" \
        "Eearly nearly 0 early half 1" "Ewin nwin 0 win half 1"
    set inputs [list nlclk enable_level standby_level wr_en_level wr_addr2_level wr_addr1_level wr_addr0_level]
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend inputs wr_data${bit}_level
    }
    lappend inputs rd_addr2_level rd_addr1_level rd_addr0_level ntc nearly nwin
    set digital [lmap node $inputs {string cat d $node}]
    lappend lines "* levels from 0 to 1 and the E sources' differences, against 0.5 and 0" \
        "Alevels \[[join [lrange $inputs 1 end-3] { }]\] \[[join [lrange $digital 1 end-3] { }]\] level" \
        ".model level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p" \
        "Asense \[nlclk ntc nearly nwin\] \[dnlclk dntc dnearly dnwin\] sense" \
        ".model sense adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p"
    set outputs {nsel1 nsel0 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 bias_en pump_en start preset clk_en lock lol cal_fail state2 state1 state0}
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend outputs rd_data$bit
    }
    lappend outputs ring_stop
    set order [list [lindex $digital 0] {*}[lrange $digital 1 end-3] dntc dnearly dnwin]
    lappend lines "Alogic \[[join $order { }]\]" \
        "+ \[[join [lmap name $outputs {string cat q $name}] { }]\] logic" \
        ".model logic d_cosim simulation=\"[file join $::loop::root build cosim phemul_ctrl_cosim.so]\" delay=300p" \
        "Aout \[[join [lmap name $outputs {string cat q $name}] { }]\]" \
        "+ \[[join [lmap name $outputs {string cat l $name}] { }]\] drive" \
        ".model drive dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=100p t_fall=100p"
    # codes, start, pump_en, clk_en and ring_stop drive the core; lock, lol,
    # cal_fail and state are written out as supply levels; bias_en, preset and
    # the read port stay on their level nodes
    foreach name {nsel1 nsel0 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 pump_en start clk_en lock lol cal_fail state2 state1 state0} {
        lappend lines "N$name l$name $name vdd vss driver"
    }
    lappend lines "Nring_stop lring_stop stop vdd vss driver"
    lappend lines ".model driver phemul_driver output_resistance=10"
    return $lines
}

# POWER-UP CASE
# The supply ramps from zero with enable low, so every node starts at zero and
# the deck keeps no initial condition. The reference runs throughout, its swing
# following the supply as from a source on the same rail. enable rises
# mid-cycle, the reset synchroniser lets go on the second received edge after
# it, and BAND, TRIM and CTRL (this ratio, both overrides) are written on the
# next three. The logic drives bias_en and preset here as well, and the run
# stops a set number of reference cycles after lock rises.
# powerup holds ramp and enable (s) and may hold after (cycles) and tref (s).
proc loop::powerup_lines {lines n band trim powerup} {
    variable reference_first
    set settings [dict merge {after 3 tref 10e-9} $powerup]
    foreach name {ramp enable tref} {
        if {![dict exists $settings $name] || ![string is double -strict [dict get $settings $name]]} {
            error "loop::powerup_lines: $name is not a time"
        }
        set $name [dict get $settings $name]
    }
    set after [dict get $settings after]
    if {![string is integer -strict $after] || $after < 1 || $after > 20} {
        error "loop::powerup_lines: after \"$after\" is not a count of cycles from 1 to 20"
    }
    if {!($ramp > 0 && $tref > 0 && $enable >= $ramp)} {
        error "loop::powerup_lines: enable at $enable s must follow a ramp of $ramp s"
    }
    set phase [expr {fmod($enable - $reference_first, $tref)}]
    if {$phase < 0 || $phase < 1e-9 || $phase > $tref - 1e-9} {
        error "loop::powerup_lines: enable at $enable s lies within 1 ns of a reference edge"
    }

    # writes on edges counted from the first reference edge
    set first [expr {int(ceil(($enable - $reference_first) / $tref))}]
    set nsel [expr {$n - 5}]
    set slots [dict create]
    foreach {number address data} [list [expr {$first + 2}] 1 $band [expr {$first + 3}] 2 $trim \
            [expr {$first + 4}] 0 [expr {0xC | $nsel}]] {
        dict set slots $number wr_en 1
        foreach bit {2 1 0} {
            dict set slots $number wr_addr$bit [expr {($address >> $bit) & 1}]
        }
        foreach bit {7 6 5 4 3 2 1 0} {
            dict set slots $number wr_data$bit [expr {($data >> $bit) & 1}]
        }
    }
    set edge 20e-12
    set replace [dict create]
    foreach pin [list wr_en wr_addr2 wr_addr1 wr_addr0 {*}[lmap bit {7 6 5 4 3 2 1 0} {string cat wr_data $bit}]] {
        set points {0 0}
        set level 0
        for {set number $first} {$number <= $first + 5} {incr number} {
            set value [expr {[dict exists $slots $number] ? [dict get $slots $number $pin] : 0}]
            if {$value != $level} {
                set change [expr {$reference_first + ($number - 0.5) * $tref}]
                lappend points $change $level [expr {$change + $edge}] $value
                set level $value
            }
        }
        dict set replace V$pin [list "V$pin ${pin}_level 0 pwl([join [lmap value $points {format %.6g $value}] { }])"]
    }
    dict set replace Vdd [list [format "Vdd vdd 0 pwl(0 0 %.6g {vdd})" $ramp]]
    dict set replace Blclk [list "Blclk lclk 0 v = v(xcore.ref)"]
    dict set replace Venable [list [format "Venable enable_level 0 pwl(0 0 %.6g 0 %.6g 1)" $enable [expr {$enable + $edge}]]]
    foreach name {Vbias_en Rbias_en Vpreset Rpreset .ic} {
        dict set replace $name {}
    }
    # lock delayed by a digital buffer ends the run
    dict set replace Nring_stop [list "Nring_stop lring_stop stop vdd vss driver" \
        "Nbias_en lbias_en bias_en vdd vss driver" "Npreset lpreset preset vdd vss driver" \
        "Alock_late qlock qlock_late lock_late" \
        [format ".model lock_late d_buffer rise_delay=%.6g fall_delay=1e-12" [expr {$after * $tref}]] \
        "Alock_level \[qlock_late\] \[llock_late\] drive"]
    set extra " v(vdd) v(enable_level) v(bias_en) v(preset) v(clk_en)"

    set result {}
    set found [dict create]
    foreach line $lines {
        set first_word [lindex [split [string trim $line]] 0]
        if {[regexp {^Vref\s+ref_source\s+0\s+pulse\(0 \{vdd\} (.*)$} $line -> rest]} {
            lappend result "Vref ref_unit 0 pulse(0 1 $rest" "Bref ref_source 0 v = v(ref_unit) * v(vdd)"
            dict incr found Vref
        } elseif {[dict exists $replace $first_word]} {
            lappend result {*}[dict get $replace $first_word]
            dict incr found $first_word
        } elseif {[string match "save v(xcore.ref) *" $line]} {
            # stop reads saved vectors only
            lappend result "$line$extra v(llock_late)"
            dict incr found save
        } elseif {[string match "wrdata loop.txt *" $line]} {
            lappend result $line$extra
            dict incr found wrdata
        } elseif {$line eq "run"} {
            lappend result "stop when v(llock_late) > 0.5" $line
            dict incr found run
        } else {
            lappend result $line
        }
    }
    foreach name [list Vref {*}[dict keys $replace] save wrdata run] {
        set count [expr {[dict exists $found $name] ? [dict get $found $name] : 0}]
        if {$count != 1} {
            error "loop::powerup_lines: the deck has $count lines of $name, expected one"
        }
    }
    return $result
}

# Excursions of a waveform above level that begin before stop, each as
# {start end peak}, so a runt that turns back counts as one as well as a
# whole pulse. A waveform above level at its first sample begins one there,
# and end is empty for one still above level at the last sample.
proc loop::excursions {times values level stop} {
    set times [measure::numbers excursions times $times]
    set values [measure::numbers excursions values $values]
    measure::same_length excursions times $times values $values
    measure::at_least excursions times $times 2
    set level [measure::to_double excursions level $level]
    set stop [measure::to_double excursions stop $stop]

    set result {}
    set start {}
    set peak {}
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time eq {}} {
            if {$value >= $level} {
                set start $time
                set peak $value
            }
        } elseif {$start eq {} && $value >= $level} {
            set crossing [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            if {$crossing >= $stop} break
            set start $crossing
            set peak $value
        } elseif {$start ne {}} {
            if {$value < $level} {
                set crossing [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                lappend result [list $start $crossing $peak]
                set start {}
            } else {
                set peak [expr {max($peak, $value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {$start ne {}} {
        lappend result [list $start {} $peak]
    }
    return $result
}

# Figures of a power-up run. Every swing of clk_out above 20% of the corner's
# supply from the start of the ramp to the rise of lock is a pulse, and one
# that turns back before 80% is also a runt. Times run from the rise of
# enable, and the supply current is the mean over the last reference cycle.
proc loop::powerup_figures {table vdd tref} {
    set vdd [measure::to_double powerup_figures vdd $vdd]
    set tref [measure::to_double powerup_figures tref $tref]
    set times [measure::column $table time]
    set enable [measure::crossings $times [measure::column $table v(enable_level)] 0.5 rise]
    if {[llength $enable] != 1} {
        error "loop::powerup_figures: enable rises [llength $enable] times, expected once"
    }
    set enable [lindex $enable 0]
    set half [expr {$vdd / 2.0}]
    set lock [measure::first_between [measure::crossings $times [measure::column $table v(lock)] $half rise] $enable {}]
    if {$lock eq {}} {
        error "loop::powerup_figures: lock never rises after enable"
    }
    set bias [measure::first_between [measure::crossings $times [measure::column $table v(bias_en)] $half rise] $enable {}]
    if {$bias eq {}} {
        error "loop::powerup_figures: bias_en never rises after enable"
    }
    set clock [measure::first_between [measure::crossings $times [measure::column $table v(clk_out)] $half rise] $lock {}]
    if {$clock eq {}} {
        error "loop::powerup_figures: clk_out never rises after lock"
    }

    set pulses [excursions $times [measure::column $table v(clk_out)] [expr {0.2 * $vdd}] $lock]
    set runts 0
    set widths {}
    foreach pulse $pulses {
        lassign $pulse start end peak
        if {$peak < 0.8 * $vdd} {
            incr runts
        }
        lappend widths [expr {(($end eq {} ? [lindex $times end] : $end) - $start) * 1e12}]
    }
    set t_end [lindex $times end]
    set supply [measure::mean_between $times [measure::column $table i(vdd)] [expr {$t_end - $tref}] $t_end]
    return [dict create powerup_pulses [llength $pulses] powerup_runts $runts powerup_widths_ps $widths \
        powerup_enable_ns [expr {$enable * 1e9}] powerup_bias_ns [expr {($bias - $enable) * 1e9}] \
        powerup_lock_ns [expr {($lock - $enable) * 1e9}] powerup_first_clock_ns [expr {($clock - $lock) * 1e9}] \
        powerup_vctrl_end [lindex [measure::column $table v(vctrl)] end] \
        powerup_supply_ma [expr {-$supply * 1e3}]]
}

# Supply of the disabled core, as the mean over the last reference cycle
# before enable rises (mA, and mW at vdd). Over that cycle the supply must be
# within 1% of vdd and bias_en low, so that the ramp's charge and the bias
# step stay out of the figure.
proc loop::disabled_supply {table vdd tref} {
    set vdd [measure::to_double disabled_supply vdd $vdd]
    set tref [measure::to_double disabled_supply tref $tref]
    if {!($vdd > 0 && $tref > 0)} {
        error "loop::disabled_supply: vdd $vdd V and tref $tref s must be positive"
    }
    set times [measure::column $table time]
    set enable [measure::crossings $times [measure::column $table v(enable_level)] 0.5 rise]
    if {[llength $enable] != 1} {
        error "loop::disabled_supply: enable rises [llength $enable] times, expected once"
    }
    set stop [lindex $enable 0]
    set start [expr {$stop - $tref}]
    if {$start < [lindex $times 0]} {
        error "loop::disabled_supply: enable at $stop s leaves no whole reference cycle before it"
    }

    # samples of the cycle, with the one before it
    set first [lsearch -sorted -real -bisect $times $start]
    set last [lsearch -sorted -real -bisect $times $stop]
    set supply [lrange [measure::column $table v(vdd)] $first $last]
    set bias [lrange [measure::column $table v(bias_en)] $first $last]
    set lowest [tcl::mathfunc::min {*}$supply]
    if {$lowest < 0.99 * $vdd} {
        error "loop::disabled_supply: the supply falls to $lowest V in the cycle before enable, below 0.99 of $vdd V"
    }
    if {[tcl::mathfunc::max {*}$bias] > $vdd / 2.0} {
        error "loop::disabled_supply: bias_en is high in the cycle before enable"
    }

    set current [expr {-1e3 * [measure::mean_between $times [measure::column $table i(vdd)] $start $stop]}]
    return [dict create disabled_ma $current disabled_power_mw [expr {$vdd * $current}]]
}

proc loop::powerup_run {folder params setup} {
    set settings [dict merge {vdd 1.8 tref 10e-9} $params]
    write_deck $folder {} $params $setup
    set table [simulate $folder]
    return [dict merge [powerup_figures $table [dict get $settings vdd] [dict get $settings tref]] \
        [disabled_supply $table [dict get $settings vdd] [dict get $settings tref]]]
}

proc loop::simulate {folder} {
    set log [file join $folder ngspice.log]
    set output [file join $folder loop.txt]
    file delete -force $output
    set status [catch {
        exec {*}[spice::shell_line "cd '$folder' && exec ngspice -b loop.spice"] > $log 2>@1
    } message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || [regexp -nocase {aborted|timestep too small|no such vector|error:} $text]} {
        error "loop::simulate: ngspice failed in $folder (see ngspice.log)"
    }
    return [measure::read_table $output]
}

# Rising crossings at half the supply.
proc loop::edges {table vdd} {
    set times [measure::column $table time]
    set level [expr {$vdd / 2.0}]
    set result {}
    foreach {key name} {ref v(xcore.ref) fb v(xcore.fb) gate v(xcore.gate) pump v(pump_en) mux v(xcore.mux) clk v(clk_out)} {
        dict set result $key [measure::crossings $times [measure::column $table $name] $level rise]
    }
    return $result
}

# RUN

# Runs the loop deck and returns its figures. params overrides .param lines
# of the deck, and vdd, tref and tbegin must match what the deck uses. Power
# is the supply's mean over the last ten reference cycles.
proc loop::run {folder transistors params {setup {}}} {
    set defaults {vdd 1.8 tref 10e-9 tbegin 21.5e-9 tcycles 40}
    set settings [dict merge $defaults $params]
    write_deck $folder $transistors $params $setup
    set table [simulate $folder]
    set times [measure::column $table time]
    set t_end [lindex $times end]
    set tref [dict get $settings tref]
    set vdd [dict get $settings vdd]
    set edges [edges $table $vdd]
    set pump [dict get $edges pump]
    if {[llength $pump] != 1} {
        error "loop::run: pump_en rises [llength $pump] times, expected once"
    }
    set figures [summarise $edges [dict get $settings tbegin] [lindex $pump 0] $t_end $tref]
    if {[dict exists $setup logic]} {
        set figures [dict merge $figures [logic_figures $table $edges [dict get $settings tbegin] $vdd]]
    }
    dict set figures ring_settle_ns [expr {1e9 * [ring_settle [dict get $edges fb] \
        [dict get $settings tbegin] 5e-12]}]
    dict set figures vctrl_end [lindex [measure::column $table v(vctrl)] end]
    set supply [measure::mean_between $times [measure::column $table i(vdd)] [expr {$t_end - 10 * $tref}] $t_end]
    dict set figures power_mw [expr {-$vdd * $supply * 1e3}]
    return $figures
}

# The logic's part of a run: start must come within half a nanosecond of the
# deck's tbegin. logic_lock is 1 where lock is high at the end of the run,
# lock_compares the compares from pump_en to the first rise of lock, and
# logic_lol and logic_cal_fail are 1 where those flags rose at all.
proc loop::logic_figures {table edges tbegin vdd} {
    set times [measure::column $table time]
    set level [expr {$vdd / 2.0}]
    set start [measure::crossings $times [measure::column $table v(start)] $level rise]
    if {[llength $start] != 1 || abs([lindex $start 0] - $tbegin) > 0.5e-9} {
        error "loop::logic_figures: the logic's start rose at \"$start\", where the deck expects one rise at $tbegin"
    }
    set lock [measure::column $table v(lock)]
    set rises [measure::crossings $times $lock $level rise]
    set pump_on [lindex [dict get $edges pump] 0]
    set compares -1
    if {[llength $rises]} {
        set compares 0
        foreach time [dict get $edges gate] {
            if {$time > $pump_on && $time < [lindex $rises 0]} {
                incr compares
            }
        }
    }
    set result [dict create logic_lock [expr {[lindex $lock end] > $level}] lock_compares $compares]
    foreach name {lol cal_fail} {
        dict set result logic_$name [expr {[llength [measure::crossings $times [measure::column $table v($name)] $level rise]] > 0}]
    }
    return $result
}

# Free-running ring period at each vctrl, start held low.
proc loop::ring_periods {folder transistors params voltages {setup {}}} {
    variable ring_run
    variable ring_skip
    set result {}
    set index 0
    foreach voltage $voltages {
        set run [file join $folder [format "ring%02d" $index]]
        set settings [dict merge $params [list vstart $voltage tbegin $ring_run tcycles 0]]
        write_deck $run $transistors $settings $setup
        set table [simulate $run]
        set times [measure::column $table time]
        set rises [measure::crossings $times [measure::column $table v(xcore.fb)] \
            [expr {[dict get [dict merge {vdd 1.8} $params] vdd] / 2.0}] rise]
        set late {}
        foreach time $rises {
            if {$time > $ring_skip} {
                lappend late $time
            }
        }
        lappend result [expr {1.0 / [measure::frequency $late]}]
        incr index
    }
    return $result
}

# vctrl at which N ring periods fall short of the reference period by fast.
proc loop::preset_voltage {voltages periods n tref fast} {
    set gaps {}
    foreach period $periods {
        lappend gaps [expr {$n * $period - ($tref - $fast)}]
    }
    return [measure::zero_crossing $voltages $gaps]
}

proc loop::print {figures} {
    puts [format "errors_ps = %s" [join [lmap value [dict get $figures errors_ps] {format %.1f $value}] " "]]
    foreach name {lock_error_ps offset_ps pfd_offset_ps wander_ps start_error_ps start_sign align_error_ps dj_pp_ps clk_mhz power_mw ring_settle_ns vctrl_end locked} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
    foreach name {logic_lock lock_compares logic_lol logic_cal_fail} {
        if {[dict exists $figures $name]} {
            puts [format "%s = %d" $name [dict get $figures $name]]
        }
    }
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file join $root build loop]
    set params {}
    foreach {name value} $argv {
        dict set params [string trimleft $name -] $value
    }
    if {[catch {loop::print [loop::run $folder {} $params]} message]} {
        puts stderr $message
        exit 1
    }
}
