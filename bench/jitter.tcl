set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loopgain.tcl]
source [file join $root tcl jitter_noise.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl spice.tcl]

namespace eval jitter_bench {
    variable root $::root
    variable ratio 8
    variable tref 10e-9
    variable phases 20                      ;# kicks a node over one cycle
    variable nodes {xmux.na xmux.nb mux d1 d2 fb}
    variable charges {xmux.na 0.5e-15 xmux.nb 0.5e-15 mux 0.5e-15 d1 0.5e-15 d2 0.5e-15 fb 0.5e-15}    ;# kick charge q
    variable pulse {1e-12 2e-12}            ;# kick edge and top, the charge is carried by edge + top
    variable spacing 2                      ;# ring periods from one kick to the next in a copy
    variable settle 1.2                     ;# periods after a kick before its shift is read
    variable guard 10e-12                   ;# crossings this close before the next kick are not read
    # Time steps a ring period in the kick and sensitivity decks. A kick at
    # the start of the mux's inner fall read 5% low at 200, 2.5% at 300 and
    # 1.3% at 400 against 1600 (tt).
    variable kick_steps 400
    variable sense_rises {4 8}              ;# rises dropped, then rises measured, in the sensitivity deck
    variable bias_step 5e-3                 ;# move of vbp or vbn for the sensitivities
    variable ring_rises {2 8}               ;# rises dropped, then rises measured, in a ring run
    variable ring_steps 50                  ;# time steps a ring period in the search and lock runs
    variable copies_per_node 3              ;# kicked copies of each node, to keep the run short
    variable sign_floor 0.02                ;# share of the largest shift below which a kick has no sign
}

proc jitter_bench::fail {caller message} {
    return -code error -level 2 "jitter_bench::$caller: $message"
}

# RING WITH IDEAL BIAS
# The delay line without its bias cell, vbn and vbp as ports, so that every
# copy is biased by ideal sources and no copy disturbs another.

proc jitter_bench::ring_subckt {text} {
    set lines [split $text \n]
    set header [lsearch -all -regexp $lines {^\.subckt\s+delay_line\s}]
    if {[llength $header] != 1} {
        fail ring_subckt "the delay line's subcircuit is defined [llength $header] times, needs once"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $header]] 2 end]
    foreach port {vctrl idl stop vbn vbp} {
        set count [llength [lsearch -all -exact $ports $port]]
        set wanted [expr {$port in {vctrl idl stop} ? 1 : 0}]
        if {$count != $wanted} {
            fail ring_subckt "port $port appears $count times on the delay line, expected $wanted"
        }
    }
    set kept [lmap port $ports {expr {$port in {vctrl idl stop} ? [continue] : $port}}]
    set bias [lsearch -all -regexp $lines {^xbias\s}]
    if {[llength $bias] != 1} {
        fail ring_subckt "the delay line holds [llength $bias] bias instances, needs one"
    }
    set result {}
    set index 0
    foreach line $lines {
        if {$index == $header} {
            lappend result ".subckt jitter_ring [join $kept] vbn vbp"
        } elseif {$index != [lindex $bias 0]} {
            lappend result $line
        }
        incr index
    }
    return [join $result \n]
}

# KICKS

# PWL of current pulses, each carrying charges(k) and centred on times(k).
proc jitter_bench::kick_pwl {times charges} {
    variable pulse
    lassign $pulse edge top
    set times [measure::numbers kick_pwl times $times]
    set charges [measure::numbers kick_pwl charges $charges]
    measure::same_length kick_pwl times $times charges $charges
    set width [expr {2 * $edge + $top}]
    set points [list 0 0]
    set previous 0
    foreach time $times charge $charges {
        set start [expr {$time - $width / 2.0}]
        if {!($start > $previous)} {
            fail kick_pwl "kick at $time overlaps the one before"
        }
        set current [expr {$charge / ($edge + $top)}]
        lappend points [format %.6e $start] 0 [format %.6e [expr {$start + $edge}]] [format %.6e $current] \
            [format %.6e [expr {$start + $edge + $top}]] [format %.6e $current] \
            [format %.6e [expr {$start + $width}]] 0
        set previous [expr {$start + $width}]
    }
    # A PWL ends with a point far beyond the run.
    lappend points 1 0
    return "pwl([join $points])"
}

# Kicks of one node in time order as {phase multiple} pairs: +q then -q at
# every phase, and +2q then -2q at each checked phase. Each -q undoes its +q,
# so the kicked copy never strays more than one shift from the unkicked one,
# which keeps the copies' integration errors equal.
proc jitter_bench::schedule {checked} {
    variable phases
    set result {}
    for {set phase 0} {$phase < $phases} {incr phase} {
        lappend result [list $phase 1] [list $phase -1]
        if {$phase in $checked} {
            lappend result [list $phase 2] [list $phase -2]
        }
    }
    return $result
}

# A node's kicks split into at most parts copies in their order, the kicks of
# one phase kept in one copy, so that the +q, -q, 2q and -2q of a phase lie a
# few periods apart. The longest part is made as short as it can be.
proc jitter_bench::split_schedule {kinds parts} {
    set groups {}
    set previous {}
    foreach kind $kinds {
        set phase [lindex $kind 0]
        if {$phase ne $previous} {
            lappend groups {}
            set previous $phase
        }
        lset groups end end+1 $kind
    }
    if {[llength $groups] == 0} {
        return {}
    }
    set longest [tcl::mathfunc::max {*}[lmap group $groups {llength $group}]]
    for {set size $longest} {$size <= [llength $kinds]} {incr size} {
        set result [list {}]
        foreach group $groups {
            if {[llength [lindex $result end]] + [llength $group] > $size} {
                lappend result {}
            }
            lset result end [concat [lindex $result end] $group]
        }
        if {[llength $result] <= $parts} {
            return $result
        }
    }
    return [list $kinds]
}

# Phases next to every crossing of a node, from its crossing times and the
# ring's rises: the phase at or before each crossing and the one before it.
proc jitter_bench::checked_phases {crossings rises period} {
    variable phases
    set crossings [measure::numbers checked_phases crossings $crossings]
    set rises [measure::edges checked_phases rises $rises 1]
    set period [measure::to_double checked_phases period $period]
    set step [expr {$period / $phases}]
    set result {}
    foreach time $crossings {
        set before {}
        foreach rise $rises {
            if {$rise <= $time} {
                set before $rise
            }
        }
        if {$before eq {} || $time - $before >= $period} continue
        set phase [expr {int(floor(($time - $before) / $step)) % $phases}]
        lappend result $phase [expr {($phase + $phases - 1) % $phases}]
    }
    return [lsort -integer -unique $result]
}

# DECKS

proc jitter_bench::deck_head {title setup vdd band} {
    variable root
    set ring [ring_subckt [spice::read_file [file join $root spice delay_line.spice]]]
    set lines [list $title ".include \"[dict get $setup header]\"" ".include \"[dict get $setup netlist]\"" \
        $ring "vdd vdd 0 $vdd"]
    foreach bit {2 1 0} {
        lappend lines "vband$bit band$bit 0 [expr {(($band >> $bit) & 1) ? $vdd : 0}]"
    }
    return $lines
}

# One copy: instance, its load capacitances and its start.
proc jitter_bench::copy_lines {name vbn vbp loads vdd} {
    set lines [list "x$name 0 0 vdd band2 band1 band0 mux_$name d1_$name d2_$name fb_$name vdd 0 $vbn $vbp jitter_ring"]
    dict for {node capacitance} $loads {
        lappend lines "cload_${node}_$name ${node}_$name 0 [format %.6e $capacitance]"
    }
    lappend lines ".ic v(fb_$name)=0 v(d1_$name)=0 v(d2_$name)=$vdd"
    return $lines
}

# Path of a ring node of a copy, as the kick source and the saves name it.
proc jitter_bench::node_path {node name} {
    if {[string first . $node] >= 0} {
        return x$name.$node
    }
    return ${node}_$name
}

proc jitter_bench::tag {node} {
    return [string map {xmux. mux_ . _} $node]
}

# Sensitivity deck: the nominal copy, then vbp and vbn each moved up and down.
# Writes the nominal copy's ring nodes and every copy's fb.
proc jitter_bench::sense_deck {path setup vdd band vbn vbp loads period} {
    variable nodes
    variable kick_steps
    variable sense_rises
    variable bias_step
    set lines [deck_head "jitter bench: ring sensitivity to vbp and vbn" $setup $vdd $band]
    set copies {nominal vbn vbp vbp_up vbn vbp_up vbp_down vbn vbp_down vbn_up vbn_up vbp vbn_down vbn_down vbp}
    lappend lines "vbn vbn 0 $vbn" "vbp vbp 0 $vbp" \
        "vbp_up vbp_up 0 [expr {$vbp + $bias_step}]" "vbp_down vbp_down 0 [expr {$vbp - $bias_step}]" \
        "vbn_up vbn_up 0 [expr {$vbn + $bias_step}]" "vbn_down vbn_down 0 [expr {$vbn - $bias_step}]"
    set saves {}
    foreach {name bias_n bias_p} $copies {
        lappend lines {*}[copy_lines $name $bias_n $bias_p $loads $vdd]
        lappend saves fb_$name
    }
    foreach node $nodes {
        if {$node ne "fb"} {
            lappend saves [node_path $node nominal]
        }
    }
    set step [format %.6e [expr {$period / $kick_steps}]]
    set stop [format %.6e [expr {1.15 * ([lindex $sense_rises 0] + [lindex $sense_rises 1] + 2) * $period}]]
    lappend lines ".options noopiter" ".save [join [lmap name $saves {format v(%s) $name}]]" \
        .control "set wr_singlescale" "set wr_vecnames" "tran $step $stop 0 $step" \
        {*}[lmap name $saves {format "let %s = v(%s)" [string map {. _} $name] $name}] \
        "wrdata sense.txt [join [lmap name $saves {string map {. _} $name}]]" .endc .end
    spice::write_file $path [join $lines \n]\n
    return $path
}

# Kick deck: the unkicked copy ref and the kicked copies, each a dict with
# name, node and kicks (a list of {time charge ...}). Writes every copy's fb.
proc jitter_bench::kick_deck {path setup vdd band vbn vbp loads period stop copies} {
    variable kick_steps
    set lines [deck_head "jitter bench: twin rings, kicked and unkicked" $setup $vdd $band]
    lappend lines "vbn vbn 0 $vbn" "vbp vbp 0 $vbp" {*}[copy_lines ref vbn vbp $loads $vdd]
    set saves [list fb_ref]
    foreach copy $copies {
        set name [dict get $copy name]
        lappend lines {*}[copy_lines $name vbn vbp $loads $vdd]
        set times {}
        set charges {}
        foreach kick [dict get $copy kicks] {
            lappend times [lindex $kick 0]
            lappend charges [lindex $kick 1]
        }
        lappend lines "ikick_$name 0 [node_path [dict get $copy node] $name] [kick_pwl $times $charges]"
        lappend saves fb_$name
    }
    set step [format %.6e [expr {$period / $kick_steps}]]
    lappend lines ".options noopiter" ".save [join [lmap name $saves {format v(%s) $name}]]" \
        .control "set wr_singlescale" "set wr_vecnames" "tran $step [format %.6e $stop] 0 $step" \
        {*}[lmap name $saves {format "let %s = v(%s)" $name $name}] \
        "wrdata kick.txt [join $saves]" .endc .end
    spice::write_file $path [join $lines \n]\n
    return $path
}

# READING THE DECKS

# Mean period over count rises after the first drop.
proc jitter_bench::mean_period {rises drop count} {
    set rises [measure::edges mean_period rises $rises [expr {$drop + $count + 1}]]
    return [expr {([lindex $rises [expr {$drop + $count}]] - [lindex $rises $drop]) / $count}]
}

# Fractional frequency change per volt, from the periods with the bias moved
# up and down by step.
proc jitter_bench::sensitivity {nominal up down step} {
    foreach name {nominal up down step} {
        set $name [measure::to_double sensitivity $name [set $name]]
    }
    if {!($nominal > 0 && $up > 0 && $down > 0 && $step > 0)} {
        fail sensitivity "periods and step must be positive"
    }
    return [expr {-($up - $down) / (2.0 * $step * $nominal)}]
}

# Kick times of every copy. Slot j of a copy lies spacing periods after slot
# j - 1, at its phase after the predicted rise of the unkicked ring. copies:
# list of dicts with name, node and kinds ({phase multiple} pairs). Returns
# {copies stop} with each copy's kicks as {time charge phase multiple}.
proc jitter_bench::plan {first_rise period copies} {
    variable phases
    variable spacing
    set first_rise [measure::to_double plan "first rise" $first_rise]
    set period [measure::to_double plan period $period]
    set result {}
    set slots 0
    foreach copy $copies {
        set kicks {}
        set slot 0
        foreach kind [dict get $copy kinds] {
            lassign $kind phase multiple
            set time [expr {$first_rise + ($slot * $spacing + double($phase) / $phases) * $period}]
            lappend kicks [list $time [expr {$multiple * [charge [dict get $copy node]]}] $phase $multiple]
            incr slot
        }
        if {$slot == 0} {
            fail plan "copy [dict get $copy name] has no kick"
        }
        dict set copy kicks $kicks
        lappend result $copy
        set slots [expr {max($slots, $slot)}]
    }
    return [list $result [expr {$first_rise + ($slots * $spacing + 1.5) * $period}]]
}

# Shift of each kick: the change of the kicked copy's crossing lead over the
# unkicked copy's, each read as the mean over the crossings from settle
# periods after the kick up to the next kick. Crossings pair by index, rises
# and falls alike, and a pair further apart than a quarter period fails.
# Positive is a later crossing.
proc jitter_bench::shifts {kick_times reference kicked period stop} {
    variable settle
    variable guard
    set kick_times [measure::edges shifts "kick times" $kick_times 1]
    set reference [measure::edges shifts "unkicked crossings" $reference 2]
    set kicked [measure::edges shifts "kicked crossings" $kicked 2]
    set period [measure::to_double shifts period $period]
    set stop [measure::to_double shifts stop $stop]
    # The run may end between a crossing of one copy and the same crossing of
    # the other.
    set paired [expr {min([llength $reference], [llength $kicked])}]
    if {abs([llength $reference] - [llength $kicked]) > 1} {
        fail shifts "the unkicked copy has [llength $reference] crossings but the kicked one [llength $kicked]"
    }
    set reference [lrange $reference 0 [expr {$paired - 1}]]
    set kicked [lrange $kicked 0 [expr {$paired - 1}]]

    set starts [list [lindex $reference 0]]
    set ends {}
    foreach time $kick_times {
        lappend ends [expr {$time - $guard}]
        lappend starts [expr {$time + $settle * $period}]
    }
    lappend ends $stop
    set leads {}
    foreach start $starts end $ends {
        set sum 0.0
        set count 0
        foreach unkicked $reference other $kicked {
            if {$unkicked >= $start && $unkicked < $end} {
                set lead [expr {$other - $unkicked}]
                if {abs($lead) > $period / 4.0} {
                    fail shifts "crossings at [format %.4g $unkicked] s lie [format %.4g $lead] s apart, the copies no longer pair"
                }
                set sum [expr {$sum + $lead}]
                incr count
            }
        }
        if {$count == 0} {
            fail shifts "no crossing between [format %.4g $start] and [format %.4g $end] s"
        }
        lappend leads [expr {$sum / $count}]
    }
    set result {}
    foreach before [lrange $leads 0 end-1] after [lrange $leads 1 end] {
        lappend result [expr {$after - $before}]
    }
    return $result
}

# RING WITH ITS BIAS
# bench/jitter.spice holds the delay line with the bias cell. Its loads are
# either the cells themselves behind ammeters (cells) or capacitors of their
# measured size (a dict of fb, mux and d1). Each run is a dict with file,
# band, vctrl (a voltage, or vpre to follow the bias cell's preset level),
# step and periods, the run's length in periods of that step's ring. A run
# whose period is the previous run's (period follow) takes its step and
# length from that run's measured period.

proc jitter_bench::ring_deck {path setup vdd loads runs} {
    variable root
    variable ring_rises
    set template [spice::read_file [file join $root bench jitter.spice]]
    set template [string map [list {$ROOT} $root] $template]
    set body [string range $template 0 [expr {[string last .end $template] - 1}]]
    set lines [list [string trimright $body] \
        ".include \"[dict get $setup header]\"" ".include \"[dict get $setup netlist]\"" "* LOAD CELLS OR CAPACITANCE"]
    set saves {v(fb) v(vpre)}
    set columns {fb}
    if {$loads eq "cells"} {
        lappend lines "vload_fb fb fb_load 0" "vload_mux mux mux_load 0" "vload_d1 d1 d1_load 0" \
            "xloads fb_load mux_load d1_load vdd jitter_loads"
        lappend saves v(mux) v(d1) i(vload_fb) i(vload_mux) i(vload_d1)
        lappend columns mux d1 i_fb i_mux i_d1
    } else {
        foreach node {fb mux d1} {
            if {[catch {dict exists $loads $node} found] || !$found} {
                fail ring_deck "no load capacitance on $node"
            }
            lappend lines "cload_$node $node 0 [format %.6e [measure::to_double ring_deck "load on $node" [dict get $loads $node]]]"
        }
    }
    lappend lines ".save [join $saves]" .control "set wr_singlescale" "set wr_vecnames"
    set lets [list "let fb = v(fb)"]
    if {$loads eq "cells"} {
        lappend lets "let mux = v(mux)" "let d1 = v(d1)" "let i_fb = i(vload_fb)" "let i_mux = i(vload_mux)" \
            "let i_d1 = i(vload_d1)"
    }
    lassign $ring_rises drop count
    set half [expr {$vdd / 2.0}]
    set index 0
    foreach run $runs {
        foreach key {file band vctrl step periods period} {
            if {![dict exists $run $key]} {
                fail ring_deck "run $index has no $key"
            }
        }
        dict with run {}
        if {$vctrl eq "vpre"} {
            set follow 1
            set level 1.2
        } else {
            set follow 0
            set level [measure::to_double ring_deck vctrl $vctrl]
        }
        lappend lines "* [file tail $file]" "alterparam b2=[expr {($band >> 2) & 1}]" \
            "alterparam b1=[expr {($band >> 1) & 1}]" "alterparam b0=[expr {$band & 1}]" \
            "alterparam use_vpre=$follow" "alterparam vctrl_set=$level" reset
        if {$period eq "follow"} {
            if {$index == 0} {
                fail ring_deck "the first run has no run before it to follow"
            }
            lappend lines "let tstep = \$ring_period/$step" "let tstop = $periods*\$ring_period" \
                "tran \$&tstep \$&tstop 0 \$&tstep"
        } else {
            set period [measure::to_double ring_deck period $period]
            lappend lines [format "tran %.6e %.6e 0 %.6e" [expr {$period / $step}] [expr {$periods * $period}] \
                [expr {$period / $step}]]
        }
        lappend lines {*}$lets "wrdata $file [join $columns]" \
            "meas tran first_$index when v(fb)=$half rise=$drop" \
            "meas tran last_$index when v(fb)=$half rise=[expr {$drop + $count}]" \
            "let period_$index = (last_$index - first_$index)/$count" \
            "set ring_period = \"\$&period_$index\"" \
            "let vpre_$index = v(vpre)\[length(v(vpre))-1\]" "print vpre_$index" "destroy all"
        incr index
    }
    lappend lines .endc .end
    spice::write_file $path [join $lines \n]\n
    return $path
}

# Frequency of a ring run from its fb rises after settling, with the same
# settling check as the delay_line bench.
proc jitter_bench::ring_frequency {path vdd} {
    variable ring_rises
    lassign $ring_rises drop count
    set table [measure::read_table $path]
    set rises [measure::crossings [measure::column $table time] [measure::column $table fb] [expr {$vdd / 2.0}] rise]
    if {[llength $rises] < $drop + $count + 1} {
        fail ring_frequency "$path: [llength $rises] rises, needs [expr {$drop + $count + 1}]"
    }
    set rises [lrange $rises $drop [expr {$drop + $count}]]
    set frequency [measure::frequency $rises]
    set middle [expr {$count / 2}]
    set drift [expr {abs([measure::frequency [lrange $rises $middle end]] - [measure::frequency [lrange $rises 0 $middle]]) / $frequency}]
    if {$drift > $delay_line::most_drift} {
        fail ring_frequency "$path: frequency moved [format %.2f [expr {100 * $drift}]]% within the run, the ring has not settled"
    }
    return $frequency
}

# Capacitance that takes the same charge as a load over the edges of its
# node: the load's current integrated over a window of a quarter period each
# side of every crossing of half supply after settling, against the swing
# over that window. Rises and falls both count.
proc jitter_bench::load_capacitance {times volts currents vdd period settle} {
    set times [measure::numbers load_capacitance times $times]
    set volts [measure::numbers load_capacitance volts $volts]
    set currents [measure::numbers load_capacitance currents $currents]
    measure::same_length load_capacitance times $times volts $volts
    measure::same_length load_capacitance times $times currents $currents
    set period [measure::to_double load_capacitance period $period]
    set settle [measure::to_double load_capacitance settle $settle]
    set half [expr {$vdd / 2.0}]
    set width [expr {$period / 4.0}]
    set charge 0.0
    set swing 0.0
    set edges 0
    foreach edge {rise fall} {
        foreach crossing [measure::crossings $times $volts $half $edge] {
            set start [expr {$crossing - $width}]
            set stop [expr {$crossing + $width}]
            if {$start < $settle || $stop > [lindex $times end]} continue
            set moved [expr {[interpolate $times $volts $stop] - [interpolate $times $volts $start]}]
            set delivered [expr {[measure::mean_between $times $currents $start $stop] * 2.0 * $width}]
            set sign [expr {$moved < 0 ? -1.0 : 1.0}]
            set charge [expr {$charge + $sign * $delivered}]
            set swing [expr {$swing + abs($moved)}]
            incr edges
        }
    }
    if {$edges < 4} {
        fail load_capacitance "$edges edges after settling, needs 4"
    }
    if {!($swing > 0.5 * $vdd * $edges)} {
        fail load_capacitance "the node swings [format %.3g [expr {$swing / $edges}]] V an edge, less than half the supply"
    }
    set capacitance [expr {$charge / $swing}]
    if {!($capacitance > 0)} {
        fail load_capacitance "the load takes [format %.3g $charge] C against its swing, not a capacitance"
    }
    return $capacitance
}

# Value at one time, linear between samples.
proc jitter_bench::interpolate {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail interpolate "time $time lies outside the data"
    }
    # bisection over the sorted times
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# IMPULSE SENSITIVITY

proc jitter_bench::charge {node} {
    variable charges
    if {![dict exists $charges $node]} {
        fail charge "no kick charge for node $node"
    }
    return [dict get $charges $node]
}

# Gamma of each node at each phase from the kicks read: (shift(+q) - shift(-q))
# / 2q, which drops the even part of the response. readings: list of
# {node phase multiple shift}. Returns node -> list of Gamma over the phases
# (s/C), plus the pairs for the sign and linearity figures.
proc jitter_bench::gammas {readings nodes} {
    variable phases
    set found {}
    foreach reading $readings {
        if {[llength $reading] != 4} {
            fail gammas "reading \"$reading\" is not {node phase multiple shift}"
        }
        lassign $reading node phase multiple shift
        set shift [measure::to_double gammas "shift of $node at phase $phase" $shift]
        if {[dict exists $found $node $phase $multiple]} {
            fail gammas "$node at phase $phase has two kicks of $multiple q"
        }
        dict set found $node $phase $multiple $shift
    }
    set result {}
    set signs {}
    set doubles {}
    foreach node $nodes {
        set values {}
        for {set phase 0} {$phase < $phases} {incr phase} {
            foreach multiple {1 -1} {
                if {![dict exists $found $node $phase $multiple]} {
                    fail gammas "$node has no kick of $multiple q at phase $phase"
                }
            }
            set plus [dict get $found $node $phase 1]
            set minus [dict get $found $node $phase -1]
            lappend values [expr {($plus - $minus) / (2.0 * [charge $node])}]
            lappend signs [list $plus $minus]
            if {[dict exists $found $node $phase 2]} {
                lappend doubles [list $plus [dict get $found $node $phase 2]]
            }
        }
        dict set result $node $values
    }
    return [list $result $signs $doubles]
}

# 1 when every -q kick moved its edge the other way from its +q kick. A kick
# whose shifts lie below floor times the largest +q shift carries no sign at
# the reading's resolution and is not counted. Returns {figure counted}.
proc jitter_bench::sign_figure {pairs floor} {
    set largest 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            fail sign_figure "\"$pair\" is not a {plus minus} pair"
        }
        lassign [measure::numbers sign_figure pair $pair] plus minus
        set largest [expr {max($largest, abs($plus))}]
    }
    if {!($largest > 0)} {
        fail sign_figure "no kick moved an edge"
    }
    set counted 0
    set figure 1
    foreach pair $pairs {
        lassign $pair plus minus
        if {abs($plus) < $floor * $largest || abs($minus) < $floor * $largest} continue
        incr counted
        if {!($plus * $minus < 0)} {
            set figure 0
        }
    }
    return [list $figure $counted]
}

# Worst |shift(2q) / (2 shift(q)) - 1| over the kicks that ran with 2q, in
# percent.
proc jitter_bench::linearity_pct {pairs} {
    if {[llength $pairs] == 0} {
        fail linearity_pct "no kick ran with 2q"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            fail linearity_pct "\"$pair\" is not a {single double} pair"
        }
        lassign [measure::numbers linearity_pct pair $pair] single double
        if {$single == 0} {
            fail linearity_pct "a kick of q moved its edge by exactly zero"
        }
        set worst [expr {max($worst, abs($double / (2.0 * $single) - 1.0))}]
    }
    return [expr {100.0 * $worst}]
}

# Mean, standard deviation and largest magnitude of a node's Gamma.
proc jitter_bench::isf_figures {values} {
    set values [measure::numbers isf_figures Gamma $values]
    measure::at_least isf_figures Gamma $values 2
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    set peak 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
        set peak [expr {max($peak, abs($value))}]
    }
    return [dict create mean $mean spread [expr {sqrt($sum / $count)}] peak $peak]
}

# RING NOISE THROUGH THE ISF
# noise: one dict a phase, node -> {white S flicker K devices {...}}, S in
# A^2/Hz and K in A^2 of the short-circuit current into the node.

proc jitter_bench::noise_at {noise phase node key} {
    if {[catch {dict get [lindex $noise $phase] $node $key} value]} {
        fail noise_at "no $key noise of $node at phase $phase"
    }
    set value [measure::to_double noise_at "$key noise of $node at phase $phase" $value]
    if {$value < 0} {
        fail noise_at "$key noise of $node at phase $phase is negative ($value)"
    }
    return $value
}

proc jitter_bench::check_noise {gammas noise} {
    variable phases
    if {[catch {llength $noise} count] || $count != $phases} {
        fail check_noise "noise holds [expr {[info exists count] ? $count : 0}] phases, needs $phases"
    }
    dict for {node values} $gammas {
        if {[llength $values] != $phases} {
            fail check_noise "$node has [llength $values] values of Gamma, needs $phases"
        }
    }
}

# Per-period white variance: sum over nodes and phases of Gamma^2 S / 2 dtau.
proc jitter_bench::white_variance {gammas noise period} {
    variable phases
    check_noise $gammas $noise
    set period [measure::to_double white_variance period $period]
    set step [expr {$period / $phases}]
    set sum 0.0
    dict for {node values} $gammas {
        set phase 0
        foreach gamma [measure::numbers white_variance "Gamma of $node" $values] {
            set sum [expr {$sum + $gamma * $gamma * [noise_at $noise $phase $node white] / 2.0 * $step}]
            incr phase
        }
    }
    return $sum
}

# 1/f coefficient of S_y: sum over sources of the squared mean of Gamma
# weighted by the source's modulation, (1/T) sum Gamma sqrt(K) dtau. With
# devices 0 a node's whole noise is one source, which overstates the sum where
# its devices' terms add and understates it where they cancel, as an nfet
# conducting where Gamma is positive against a pfet where it is negative. With
# devices 1 every device of a node is its own source, a device missing at a
# phase (below the fit's resolution there) counting as zero.
proc jitter_bench::flicker_sum {gammas noise devices} {
    variable phases
    check_noise $gammas $noise
    set total 0.0
    dict for {node values} $gammas {
        set values [measure::numbers flicker_sum "Gamma of $node" $values]
        if {!$devices} {
            set sum 0.0
            set phase 0
            foreach gamma $values {
                set sum [expr {$sum + $gamma * sqrt([noise_at $noise $phase $node flicker])}]
                incr phase
            }
            set total [expr {$total + ($sum / $phases) ** 2}]
            continue
        }
        set sums {}
        set phase 0
        foreach gamma $values {
            set whole [noise_at $noise $phase $node flicker]
            if {[catch {dict get [lindex $noise $phase] $node devices} parts]} {
                fail flicker_sum "no devices in the noise of $node at phase $phase"
            }
            if {$whole > 0 && [dict size $parts] == 0} {
                fail flicker_sum "$node at phase $phase has 1/f noise but no device that gives it"
            }
            dict for {device part} $parts {
                set coefficient [measure::to_double flicker_sum "flicker of $device at phase $phase" [dict get $part flicker]]
                if {$coefficient < 0} {
                    fail flicker_sum "flicker of $device at phase $phase is negative"
                }
                dict set sums $device [expr {([dict exists $sums $device] ? [dict get $sums $device] : 0.0)
                    + $gamma * sqrt($coefficient)}]
            }
            incr phase
        }
        foreach sum [dict values $sums] {
            set total [expr {$total + ($sum / $phases) ** 2}]
        }
    }
    return $total
}

# BUDGET

proc jitter_bench::budget_text {values} {
    set names {n reference_hz gain ring_white ring_flicker bias_white bias_flicker reference_white
        reference_flicker pump_white pump_flicker}
    set lines {}
    foreach name $names {
        if {![dict exists $values $name]} {
            fail budget_text "no value of $name"
        }
        lappend lines [format "%s = %.6e" $name [measure::to_double budget_text $name [dict get $values $name]]]
    }
    if {[llength [dict keys $values]] != [llength $names]} {
        fail budget_text "unknown names: [lmap name [dict keys $values] {expr {$name in $names ? [continue] : $name}}]"
    }
    return [join $lines \n]\n
}

# Figures printed by the budget script as name = value; rj_ps and each
# source's share must be there, once each.
proc jitter_bench::budget_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                fail budget_figures "the budget printed $name twice"
            }
            dict set figures $name [measure::to_double budget_figures $name $value]
        }
    }
    foreach name {rj_ps ring_ps bias_ps reference_ps pump_ps share_ring_pct share_bias_pct share_reference_pct share_pump_pct} {
        if {![dict exists $figures $name]} {
            fail budget_figures "the budget printed no $name"
        }
    }
    return $figures
}

proc jitter_bench::run_budget {path} {
    variable root
    set script [file join $root model jitter_budget.py]
    if {![file isfile $script]} {
        fail run_budget "no budget script $script"
    }
    # The phase noise table by source goes beside the budget file, for the plot.
    set table [file join [file dirname $path] phase_noise.txt]
    if {[catch {exec python3 $script $path --psd $table 2>@1} text]} {
        fail run_budget "the budget script failed on $path: $text"
    }
    return [list $text [budget_figures $text]]
}

# KICK DECK READINGS

# Shifts of every kick of the kick deck's table, as {node phase multiple
# shift} readings, and the largest distance of a kick from its phase on the
# unkicked ring's rises. A kick more than a quarter of a phase step away
# fails, since it no longer samples its phase.
proc jitter_bench::read_kicks {table copies period stop vdd} {
    variable phases
    set half [expr {$vdd / 2.0}]
    set times [measure::column $table time]
    set reference_rises [measure::crossings $times [measure::column $table fb_ref] $half rise]
    set reference [copy_crossings $table ref $half]
    set readings {}
    set phase_error 0.0
    foreach copy $copies {
        set kicks [dict get $copy kicks]
        set found [shifts [lmap kick $kicks {lindex $kick 0}] $reference [copy_crossings $table [dict get $copy name] $half] \
            $period $stop]
        foreach kick $kicks shift $found {
            lassign $kick time unused phase multiple
            lappend readings [list [dict get $copy node] $phase $multiple $shift]
            set error [expr {abs([kick_phase $time $reference_rises] - $phase * $period / $phases)}]
            set phase_error [expr {max($phase_error, min($error, $period - $error))}]
        }
    }
    if {$phase_error > $period / $phases / 4.0} {
        fail read_kicks [format "a kick landed %.1f ps off its phase, more than a quarter of the phase step" \
            [expr {$phase_error * 1e12}]]
    }
    return [list $readings $phase_error]
}

# Rises and falls of a copy's fb, in time order.
proc jitter_bench::copy_crossings {table name level} {
    set times [measure::column $table time]
    set values [measure::column $table fb_$name]
    return [lsort -real [concat [measure::crossings $times $values $level rise] [measure::crossings $times $values $level fall]]]
}

# Phase of a kick after the last rise of the unkicked ring before it.
proc jitter_bench::kick_phase {time rises} {
    set before {}
    foreach rise $rises {
        if {$rise <= $time} {
            set before $rise
        }
    }
    if {$before eq {}} {
        fail kick_phase "kick at $time comes before the first rise"
    }
    return [expr {$time - $before}]
}

# MAIN

proc jitter_bench::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq {}} {
        error "jitter bench: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

# Load capacitances of a run with the cells behind ammeters.
proc jitter_bench::loads_of {path vdd} {
    variable ring_rises
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set rises [measure::crossings $times [measure::column $table fb] [expr {$vdd / 2.0}] rise]
    set frequency [ring_frequency $path $vdd]
    set loads {}
    foreach node {fb mux d1} {
        dict set loads $node [load_capacitance $times [measure::column $table $node] \
            [measure::column $table i_$node] $vdd [expr {1.0 / $frequency}] [lindex $rises [lindex $ring_rises 0]]]
    }
    return [list $frequency $loads]
}

# The logic's band search at vpre on the ring with the load capacitances,
# then the control voltage of that band at the ratio's frequency, linear in
# the period between the window levels and refined by one more run there.
proc jitter_bench::lock_point {folder setup vdd loads} {
    variable ratio
    variable tref
    variable ring_steps
    set target [expr {$ratio / $tref}]

    # SEARCH
    set runs [list [dict create file search_b0.txt band 0 vctrl vpre step $ring_steps periods 16 period 1.25e-9]]
    foreach band [lrange $delay_line::bands 1 end] {
        lappend runs [dict create file search_b$band.txt band $band vctrl vpre step $ring_steps periods 15 period follow]
    }
    set log [spice::run [ring_deck [file join $folder search.sp] $setup $vdd $loads $runs]]
    set vpre [dict get [spice::values $log vpre_0] vpre_0]
    set tops {}
    foreach band $delay_line::bands {
        dict set tops $band [ring_frequency [file join $folder search_b$band.txt] $vdd]
    }
    set band [delay_line::search_band $tops $ratio]
    if {!($vpre > 1.0)} {
        error "jitter bench: vpre [format %.4f $vpre] V is not above the window levels"
    }

    # LOCK
    set period [format %.6e [expr {1.0 / [dict get $tops $band]}]]
    set levels {0.6 0.8 1.0}
    set runs {}
    foreach level $levels {
        lappend runs [dict create file lock_v$level.txt band $band vctrl $level step $ring_steps periods 24 period $period]
    }
    spice::run [ring_deck [file join $folder lock.sp] $setup $vdd $loads $runs]
    set frequencies [lmap level $levels {ring_frequency [file join $folder lock_v$level.txt] $vdd}]
    lappend levels $vpre
    lappend frequencies [dict get $tops $band]
    set first [format %.4f [loopgain_bench::lock_point $levels $frequencies $target]]
    spice::run [ring_deck [file join $folder refine.sp] $setup $vdd $loads \
        [list [dict create file refine.txt band $band vctrl $first step $ring_steps periods 24 period $period]]]
    set refined [ring_frequency [file join $folder refine.txt] $vdd]
    set points [lsort -real -index 0 [list {*}[lmap level $levels frequency $frequencies {list $level $frequency}] \
        [list $first $refined]]]
    set levels [lmap point $points {lindex $point 0}]
    if {[llength [lsort -real -unique $levels]] != [llength $levels]} {
        # the first estimate sits on a window level, where it was already run
        set vlock $first
    } else {
        set vlock [format %.4f [loopgain_bench::lock_point $levels [lmap point $points {lindex $point 1}] $target]]
    }
    return [dict create band $band vlock $vlock vpre $vpre tops $tops levels $levels \
        frequencies [lmap point $points {lindex $point 1}]]
}

proc jitter_bench::main {} {
    variable ratio
    variable tref
    variable nodes
    variable phases
    variable ring_steps
    variable sense_rises
    variable bias_step
    variable copies_per_node
    variable sign_floor
    variable charges

    set folder [setting DIR]
    file mkdir $folder
    set vdd [measure::to_double jitter SIGNOFF_VDD [setting VDD]]
    set setup [dict create header [setting HEADER] netlist [setting NETLIST] folder $folder]
    set half [expr {$vdd / 2.0}]
    set target [expr {$ratio / $tref}]

    # LOADS
    # The cells' charge on fb, mux and d1 in band 0 at vpre sets the
    # capacitors of the search and lock runs.
    spice::run [ring_deck [file join $folder loads_search.sp] $setup $vdd cells \
        [list [dict create file loads_search.txt band 0 vctrl vpre step $ring_steps periods 16 period 1.25e-9]]]
    lassign [loads_of [file join $folder loads_search.txt] $vdd] unused search_loads

    # LOCK POINT
    set lock [lock_point $folder $setup $vdd $search_loads]
    dict with lock {}
    puts [format "band search at vpre %.4f V: %s MHz, band %d for N = %d" $vpre \
        [join [lmap value [dict values $tops] {format %.1f [expr {$value / 1e6}]}] " "] $band $ratio]
    puts [format "band %d: %s MHz at %s V, vctrl %.4f V for %.0f MHz" $band \
        [join [lmap value $frequencies {format %.1f [expr {$value / 1e6}]}] " "] \
        [join [lmap level $levels {format %.4f $level}] " "] $vlock [expr {$target / 1e6}]]

    # The ring on its cells at the lock point, which also gives the loads of
    # the kick and sensitivity decks there.
    spice::run [ring_deck [file join $folder loads_lock.sp] $setup $vdd cells \
        [list [dict create file loads_lock.txt band $band vctrl $vlock step $ring_steps periods 14 period 1.25e-9]]]
    lassign [loads_of [file join $folder loads_lock.txt] $vdd] loaded loads
    puts [format "ring on its load cells at the lock point: %.2f MHz; loads %s fF" [expr {$loaded / 1e6}] \
        [join [lmap {node value} $loads {format "%s %.2f" $node [expr {$value * 1e15}]}] ", "]]

    # BIAS AND SENSITIVITIES
    set bias [jitter_noise::bias_point $setup [file join $folder bias_point] $vdd $band $vlock]
    dict with bias {}
    set sense_path [sense_deck [file join $folder sense.sp] $setup $vdd $band $vbn $vbp $loads [expr {1.0 / $loaded}]]
    spice::run $sense_path
    set table [measure::read_table [file join $folder sense.txt]]
    set times [measure::column $table time]
    lassign $sense_rises drop count
    set periods {}
    foreach name {nominal vbp_up vbp_down vbn_up vbn_down} {
        set rises [measure::crossings $times [measure::column $table fb_$name] $half rise]
        dict set periods $name [mean_period $rises $drop $count]
        if {$name eq "nominal"} {
            set nominal_rises $rises
        }
    }
    set period [dict get $periods nominal]
    set kp [sensitivity $period [dict get $periods vbp_up] [dict get $periods vbp_down] $bias_step]
    set kn [sensitivity $period [dict get $periods vbn_up] [dict get $periods vbn_down] $bias_step]
    set kt [expr {-$period * ($kp * $dvbp + $kn * $dvbn)}]
    puts [format "ring on ideal vbn %.4f V and vbp %.4f V: period %.2f ps, %+.2f%% against the ring on dlbias" \
        $vbn $vbp [expr {$period * 1e12}] [expr {100.0 * ($period * $loaded - 1.0)}]]

    # PHASES
    # The nominal copy's nodes at each kick phase of one settled cycle, and
    # the phases beside each crossing of a node, which get -2q and 2q too.
    set start [lindex $nominal_rises $drop]
    set cycle [lrange $nominal_rises $drop [expr {$drop + 2}]]
    set points {}
    for {set phase 0} {$phase < $phases} {incr phase} {
        set time [expr {$start + $phase * $period / $phases}]
        set point {}
        foreach node $nodes {
            set column [expr {$node eq "fb" ? "fb_nominal" : [string map {. _} [node_path $node nominal]]}]
            dict set point $node [interpolate $times [measure::column $table $column] $time]
        }
        lappend points $point
    }
    set copies {}
    foreach node $nodes {
        set column [expr {$node eq "fb" ? "fb_nominal" : [string map {. _} [node_path $node nominal]]}]
        set crossings {}
        foreach edge {rise fall} {
            foreach time [measure::crossings $times [measure::column $table $column] $half $edge] {
                if {$time >= [lindex $cycle 0] && $time < [lindex $cycle end]} {
                    lappend crossings $time
                }
            }
        }
        set checked [checked_phases $crossings $cycle $period]
        set part 0
        foreach kinds [split_schedule [schedule $checked] $copies_per_node] {
            lappend copies [dict create name [tag $node]_$part node $node kinds $kinds]
            incr part
        }
    }

    # KICKS
    lassign [plan $start $period $copies] copies stop
    spice::run [kick_deck [file join $folder kick.sp] $setup $vdd $band $vbn $vbp $loads $period $stop $copies]
    lassign [read_kicks [measure::read_table [file join $folder kick.txt]] $copies $period $stop $vdd] \
        readings phase_error
    spice::write_file [file join $folder shifts.txt] \
        "node phase multiple shift\n[join [lmap reading $readings {join $reading " "}] \n]\n"
    lassign [gammas $readings $nodes] gamma signs doubles
    lassign [sign_figure $signs $sign_floor] sign counted
    set linearity [linearity_pct $doubles]

    # NOISE
    set noise [jitter_noise::ring_nodes $setup [file join $folder noise_ring] $vdd $band $vbn $vbp $points]
    set variance [white_variance $gamma $noise $period]
    set ring_white [expr {2.0 * $variance / $period}]
    set ring_flicker [flicker_sum $gamma $noise 1]
    set ring_lumped [flicker_sum $gamma $noise 0]
    set bias_noise [jitter_noise::bias $setup [file join $folder noise_bias] $vdd $band $vlock $kp $kn]
    set reference_noise [jitter_noise::reference $setup [file join $folder noise_reference] $vdd]
    set pump_noise [jitter_noise::pump $setup [file join $folder noise_pump] $vdd $vlock]
    set loop [jitter_noise::gain $setup [file join $folder noise_gain] $vdd $vlock $ratio $kt]

    # BUDGET
    set values [dict create n $ratio reference_hz [expr {1.0 / $tref}] gain [dict get $loop gain] \
        ring_white $ring_white ring_flicker $ring_flicker \
        bias_white [dict get $bias_noise white] bias_flicker [dict get $bias_noise flicker] \
        reference_white [dict get $reference_noise white] reference_flicker [dict get $reference_noise flicker] \
        pump_white [dict get $pump_noise white] pump_flicker [dict get $pump_noise flicker]]
    set budget [file join $folder budget.txt]
    spice::write_file $budget [budget_text $values]
    lassign [run_budget $budget] text figures

    # REPORT
    foreach node $nodes {
        puts [format "ISF of %s, ps/fC at phases 0 to %d: %s" $node [expr {$phases - 1}] \
            [join [lmap value [dict get $gamma $node] {format %.3f [expr {$value * 1e-3}]}] " "]]
    }
    puts [format "kicks of %s fC, %d copies, phases within %.2f ps of the grid, %d sign pairs over the floor" \
        [join [lmap {node value} $charges {format "%s %.2f" $node [expr {$value * 1e15}]}] ", "] \
        [llength $copies] [expr {$phase_error * 1e12}] $counted]
    puts "band = $band"
    puts [format "vctrl = %.4f" $vlock]
    puts [format "vpre = %.4f" $vpre]
    puts [format "loaded_mhz = %.2f" [expr {$loaded / 1e6}]]
    puts [format "period_ps = %.2f" [expr {$period * 1e12}]]
    foreach node {fb mux d1} {
        puts [format "load_%s_ff = %.3f" $node [expr {[dict get $loads $node] * 1e15}]]
    }
    puts [format "vbn = %.4f" $vbn]
    puts [format "vbp = %.4f" $vbp]
    puts [format "kp_per_v = %.4f" $kp]
    puts [format "kn_per_v = %.4f" $kn]
    puts [format "kt_ns_per_v = %.4f" [expr {$kt * 1e9}]]
    puts [format "gain = %.4f" [dict get $loop gain]]
    puts [format "pump_ua = %.3f" [expr {[dict get $loop current] * 1e6}]]
    puts [format "capacitance_pf = %.4f" [expr {[dict get $loop capacitance] * 1e12}]]
    puts "isf_sign = $sign"
    puts [format "isf_linearity_pct = %.3f" $linearity]
    foreach node $nodes {
        set shape [isf_figures [dict get $gamma $node]]
        puts [format "isf_mean_%s = %.4f" [tag $node] [expr {[dict get $shape mean] * 1e-3}]]
        puts [format "isf_spread_%s = %.4f" [tag $node] [expr {[dict get $shape spread] * 1e-3}]]
        puts [format "isf_peak_%s = %.4f" [tag $node] [expr {[dict get $shape peak] * 1e-3}]]
    }
    puts [format "sigma_ps = %.4f" [expr {sqrt($variance) * 1e12}]]
    puts [format "ring_white = %.4e" $ring_white]
    puts [format "ring_flicker = %.4e" $ring_flicker]
    puts [format "ring_flicker_lumped = %.4e" $ring_lumped]
    foreach name {bias_white bias_flicker reference_white reference_flicker pump_white pump_flicker} {
        puts [format "%s = %.4e" $name [dict get $values $name]]
    }
    puts [format "pump_on_ps = %.2f" [expr {[dict get $pump_noise on_time] * 1e12}]]
    puts [string trimright $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch jitter_bench::main message]} {
        puts stderr "jitter.tcl: $message"
        exit 1
    }
}
