source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval jitter_noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable start 1e3                  ;# noise sweeps, Hz
    variable stop 1e9
    variable reference_stop 10e9
    variable per_decade 5
    variable band_bottom 10e3           ;# the jitter band
    variable band_top 50e6
    variable resolution 1e-3            ;# smallest part of a spectrum the fit resolves
    variable step 0.01                  ;# vctrl step of the bias slopes, V
    variable rail_margin 0.3            ;# a ring node overshoots its rails by up to 0.1 V, V
    variable held {mux d1 d2 fb}        ;# ring nodes that are ports of the delay line
}

proc jitter_noise::fail {caller message} {
    return -code error -level 2 "jitter_noise::$caller: $message"
}

# SET-UP

proc jitter_noise::paths {caller setup} {
    if {[catch {dict size $setup}]} {
        fail $caller "setup is not a dictionary"
    }
    foreach key {header netlist} {
        if {![dict exists $setup $key]} {
            fail $caller "setup has no $key"
        }
        if {![file isfile [dict get $setup $key]]} {
            fail $caller "no $key file [dict get $setup $key]"
        }
    }
    return [list [file normalize [dict get $setup header]] [file normalize [dict get $setup netlist]]]
}

proc jitter_noise::supply {caller vdd} {
    set vdd [measure::to_double $caller vdd $vdd]
    if {!($vdd > 1.0 && $vdd < 2.5)} {
        fail $caller "supply $vdd V is outside the kit's 1.8 V devices"
    }
    return $vdd
}

proc jitter_noise::band_bits {caller band} {
    if {![regexp {^[0-7]$} $band]} {
        fail $caller "band must be 0 to 7, got \"$band\""
    }
    return [list [expr {($band >> 2) & 1}] [expr {($band >> 1) & 1}] [expr {$band & 1}]]
}

# The title line, the corner and the cells. KLU cannot run .noise, so every
# deck takes the sparse solver.
proc jitter_noise::head {caller setup title vdd} {
    lassign [paths $caller $setup] header netlist
    return [list "jitter noise: $title" ".include \"$header\"" ".include \"$netlist\"" \
        "vdd vdd 0 $vdd" ".options sparse"]
}

proc jitter_noise::control {} {
    return [list .control "set num_threads=1" "set sqrnoise" "set filetype=ascii"]
}

# Noise plots of an earlier run are removed first, so that a plot the run
# failed to write is never read from an old file.
proc jitter_noise::run {caller folder name lines} {
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder $name*.raw] {
        file delete $old
    }
    set path [file join $folder $name.sp]
    spice::write_file $path [join $lines \n]\n
    if {[catch {spice::run $path} log]} {
        fail $caller $log
    }
    return $log
}

proc jitter_noise::values {caller log names} {
    if {[catch {spice::values $log $names} found]} {
        fail $caller $found
    }
    return $found
}

proc jitter_noise::sweep {output input {stop {}}} {
    variable start
    variable per_decade
    if {$stop eq {}} {
        set stop $::jitter_noise::stop
    }
    return "noise v($output) $input dec $per_decade $start $stop 1"
}

# DELAY-LINE BIAS DECK
# The bias cell's idl feeds dlbias, and vctrl is held by an ideal source. vbn
# and vbp carry the delay line's wire and the three stages, stopped where the
# ring is with the mux output low, so each starving gate has its channel.
proc jitter_noise::bias_deck {caller setup title vdd band vctrl {kp 0} {kn 0}} {
    lassign [band_bits $caller $band] b2 b1 b0
    set lines [head $caller $setup $title $vdd]
    lappend lines "* BIAS" \
        "ven en 0 $vdd" \
        "xbias en ipump idl vpre vdd 0 bias" \
        "xpump_in ipump ipump 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1" \
        "vstop stop 0 0" \
        "vvctrl vctrl 0 dc $vctrl ac 1" \
        "xdlbias vctrl idl stop vbn vbp vdd 0 dlbias" \
        "cw_idl idl 0 2f" \
        "* LOADS" \
        "vmux mux 0 0" \
        "vband2 band2 0 [expr {$b2 * $vdd}]" \
        "vband1 band1 0 [expr {$b1 * $vdd}]" \
        "vband0 band0 0 [expr {$b0 * $vdd}]" \
        "xstage1 mux d1 vbn vbp band2 band1 band0 vdd 0 dstage" \
        "xstage2 d1 d2 vbn vbp band2 band1 band0 vdd 0 dstage" \
        "xstage3 d2 fb vbn vbp band2 band1 band0 vdd 0 dstage" \
        "cw_vbn vbn 0 10f" \
        "cw_vbp vbp 0 10f" \
        "* FRACTIONAL FREQUENCY" \
        "e_vbp y_vbp 0 vbp 0 $kp" \
        "e_y y y_vbp vbn 0 $kn"
    return $lines
}

# BIAS POINT

# dlbias's outputs at vctrl and their slopes, central over one step each side.
proc jitter_noise::bias_point {setup folder vdd band vctrl} {
    variable step
    set vdd [supply bias_point $vdd]
    set vctrl [measure::to_double bias_point vctrl $vctrl]
    set lines [bias_deck bias_point $setup "delay-line bias at vctrl $vctrl V" $vdd $band $vctrl]
    set low [expr {$vctrl - $step}]
    set high [expr {$vctrl + $step}]
    lappend lines {*}[control] \
        "dc vvctrl $low $high $step" \
        "let vbn_mid = v(vbn)\[1\]" "let vbp_mid = v(vbp)\[1\]" \
        "let dvbn = (v(vbn)\[2\] - v(vbn)\[0\])/[expr {2 * $step}]" \
        "let dvbp = (v(vbp)\[2\] - v(vbp)\[0\])/[expr {2 * $step}]" \
        "let points = length(v(vbn))" \
        "print points vbn_mid vbp_mid dvbn dvbp" .endc .end
    set log [run bias_point $folder bias_point $lines]
    set found [values bias_point $log {points vbn_mid vbp_mid dvbn dvbp}]
    if {[dict get $found points] != 3} {
        fail bias_point "the sweep gave [dict get $found points] points, not 3"
    }
    dict with found {}
    if {!($vbn_mid > 0 && $vbn_mid < $vdd && $vbp_mid > 0 && $vbp_mid < $vdd)} {
        fail bias_point "vbn $vbn_mid V or vbp $vbp_mid V is at a rail, the bias is off"
    }
    return [dict create vbn $vbn_mid vbp $vbp_mid dvbn $dvbn dvbp $dvbp]
}

# NOISE PLOT
# An ASCII raw file of one noise spectral density plot. Returns name -> values
# over frequency, frequency included. Every value must be a finite number.
proc jitter_noise::read_raw {path} {
    if {![file isfile $path]} {
        fail read_raw "no file $path"
    }
    set text [spice::read_file $path]
    foreach {key label} {plot Plotname flags Flags count "No. Variables" length "No. Points"} {
        if {![regexp -line "^[string map {. \\.} $label]:\\s*(.*)\$" $text -> $key]} {
            fail read_raw "$path has no $label line"
        }
        set $key [string trim [set $key]]
    }
    if {![string match "Noise Spectral Density*" $plot]} {
        fail read_raw "$path holds the plot \"$plot\", not a noise spectrum"
    }
    if {$flags ne "real"} {
        fail read_raw "$path is not a real plot (flags $flags)"
    }
    if {![string is integer -strict $count] || $count < 2 || ![string is integer -strict $length] || $length < 1} {
        fail read_raw "$path gives $count variables and $length points"
    }
    set start [string first "\nVariables:" $text]
    set middle [string first "\nValues:" $text]
    if {$start < 0 || $middle < $start} {
        fail read_raw "$path has no variables and values sections"
    }
    set names {}
    foreach line [split [string range $text [expr {$start + 11}] $middle] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] < 3 || [lindex $fields 0] != [llength $names]} {
            fail read_raw "$path has a garbled variable line \"[string trim $line]\""
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        fail read_raw "$path lists [llength $names] variables, its header says $count"
    }
    if {[lindex $names 0] ne "frequency"} {
        fail read_raw "$path does not begin with frequency"
    }
    set tokens [string range $text [expr {$middle + 8}] end]
    if {[catch {llength $tokens}] || [llength $tokens] != $length * ($count + 1)} {
        fail read_raw "$path does not hold $length points of [expr {$count + 1}] values"
    }
    set values {}
    for {set point 0} {$point < $length} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $tokens $base] ne $point} {
            fail read_raw "$path point $point is numbered \"[lindex $tokens $base]\""
        }
        lappend values {*}[lrange $tokens [expr {$base + 1}] [expr {$base + $count}]]
    }
    if {[catch {measure::numbers read_raw values $values} values]} {
        set index [lindex [regexp -inline {element (\d+)} $values] 1]
        fail read_raw "$path: [lindex $names [expr {$index % $count}]] at point [expr {$index / $count}]\
            is not a number"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set column {}
        for {set at $index} {$at < [llength $values]} {incr at $count} {
            lappend column [lindex $values $at]
        }
        dict set result [lindex $names $index] $column
    }
    return $result
}

proc jitter_noise::vector {caller plot name} {
    if {![dict exists $plot $name]} {
        fail $caller "no vector $name in the noise plot"
    }
    return [dict get $plot $name]
}

# No noise density may be negative. A kit device that gives negative thermal
# noise (a fully-on nfet_g5v0d10v5) would otherwise lower the sum unseen.
proc jitter_noise::check_plot {caller plot} {
    dict for {name values} $plot {
        if {$name eq "frequency"} continue
        foreach value $values {
            if {$value < 0} {
                fail $caller "$name is negative ($value)"
            }
        }
    }
}

# WHITE AND 1/F PARTS
# The spectrum is taken as S = white + flicker / f over the jitter band. white
# is the floor where the spectrum flattens: the mean over the band's top
# decade less the 1/f part there. flicker is the mean of (S - white) f over
# the rest of the band, from its bottom to its top decade. The two conditions
# are solved together, so a + b/f gives exactly a and b. The kit's 1/f
# exponents are not exactly 1, so the coefficient is taken over the band
# where the loop passes ring noise rather than at the sweep's lowest point.
proc jitter_noise::regions {caller frequencies} {
    variable band_bottom
    variable band_top
    set frequencies [measure::numbers $caller frequencies $frequencies]
    measure::at_least $caller frequencies $frequencies 4
    measure::increasing $caller frequencies $frequencies
    if {[lindex $frequencies 0] > $band_bottom * (1 + 1e-9) || [lindex $frequencies end] < $band_top * (1 - 1e-9)} {
        fail $caller "the sweep [lindex $frequencies 0] to [lindex $frequencies end] Hz does not cover $band_bottom to $band_top Hz"
    }
    set low {}
    set top {}
    set index 0
    foreach frequency $frequencies {
        if {$frequency >= $band_bottom * (1 - 1e-9) && $frequency < $band_top / 10 * (1 - 1e-9)} {
            lappend low $index
        }
        if {$frequency >= $band_top / 10 * (1 - 1e-9) && $frequency <= $band_top * (1 + 1e-9)} {
            lappend top $index
        }
        incr index
    }
    foreach {what list} [list "band below its top decade" $low "band's top decade" $top] {
        if {[llength $list] < 2} {
            fail $caller "the $what holds [llength $list] sweep points, needs 2"
        }
    }
    return [list $frequencies $low $top]
}

proc jitter_noise::fit {frequencies spectrum} {
    variable resolution
    lassign [regions fit $frequencies] frequencies low top
    set spectrum [measure::numbers fit spectrum $spectrum]
    measure::same_length fit frequencies $frequencies spectrum $spectrum
    foreach value $spectrum frequency $frequencies {
        if {$value < 0} {
            fail fit "negative density $value at [format %.4g $frequency] Hz"
        }
    }

    set a [mean [lmap index $low {expr {[lindex $spectrum $index] * [lindex $frequencies $index]}}]]
    set b [mean [lmap index $low {lindex $frequencies $index}]]
    set c [mean [lmap index $top {lindex $spectrum $index}]]
    set d [mean [lmap index $top {expr {1.0 / [lindex $frequencies $index]}}]]
    set white [expr {($c - $a * $d) / (1.0 - $b * $d)}]
    set flicker [expr {$a - $white * $b}]

    # A flat spectrum rises by a few parts in 10^5 toward the band's top, as
    # the held node's capacitances pass more of the gate noise, so a part
    # below the resolution of its region's mean is taken as none.
    set floor [mean [lmap index $low {lindex $spectrum $index}]]
    if {abs($flicker) / $b < $resolution * $floor} {
        set flicker 0.0
    }
    if {abs($white) < $resolution * $c} {
        set white 0.0
    }
    if {$flicker < 0} {
        fail fit "the spectrum rises over the band (flicker [format %.4g $flicker])"
    }
    if {$white < 0} {
        fail fit "the spectrum falls faster than 1/f (white [format %.4g $white])"
    }
    return [dict create white $white flicker $flicker]
}

proc jitter_noise::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Integral over frequency, each segment a power law between its ends (a
# straight line where either end is zero).
proc jitter_noise::integrate {frequencies spectrum} {
    set frequencies [measure::numbers integrate frequencies $frequencies]
    set spectrum [measure::numbers integrate spectrum $spectrum]
    measure::same_length integrate frequencies $frequencies spectrum $spectrum
    measure::at_least integrate frequencies $frequencies 2
    measure::increasing integrate frequencies $frequencies
    if {!([lindex $frequencies 0] > 0)} {
        fail integrate "frequency [lindex $frequencies 0] is not positive"
    }
    set total 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
        s1 [lrange $spectrum 0 end-1] s2 [lrange $spectrum 1 end] {
        if {$s1 < 0 || $s2 < 0} {
            fail integrate "negative density at [format %.4g $f1] to [format %.4g $f2] Hz"
        }
        if {$s1 == 0 || $s2 == 0} {
            set total [expr {$total + 0.5 * ($s1 + $s2) * ($f2 - $f1)}]
            continue
        }
        set exponent [expr {log($s2 / $s1) / log($f2 / $f1)}]
        if {abs($exponent + 1) < 1e-9} {
            set total [expr {$total + $s1 * $f1 * log($f2 / $f1)}]
        } else {
            set total [expr {$total + $s1 * $f1 / ($exponent + 1) * (pow($f2 / $f1, $exponent + 1) - 1)}]
        }
    }
    return $total
}

# Fit of a plot's total output, and the share of every device that adds to
# it. ngspice names a device's density by its element inside the kit's model
# (a MOSFET, a resistor's segments, a bipolar), so the elements are summed
# under the first two levels of their path (block and device, as xstage1.xmn).
# A device's split comes from ngspice's own parts: flicker from its 1/f part
# below the band's top decade, white from the rest in that decade. Devices
# below the fit's resolution in both parts are left out.
proc jitter_noise::spectra {caller plot} {
    variable resolution
    variable band_bottom
    check_plot $caller $plot
    lassign [regions $caller [vector $caller $plot frequency]] frequencies low top
    if {[catch {fit $frequencies [vector $caller $plot onoise_spectrum]} total]} {
        fail $caller $total
    }
    set floor [dict get $total white]
    set bottom [expr {$floor + [dict get $total flicker] / $band_bottom}]

    set sums {}
    foreach name [dict keys $plot] {
        if {![regexp {^onoise[._]([a-z])\.(.+)\.([^.]+)$} $name -> letter path element]} continue
        if {[dict exists $plot $name.1overf]} {
            set part [dict get $plot $name.1overf]
        } elseif {[dict exists $plot ${name}_1overf]} {
            set part [dict get $plot ${name}_1overf]
        } else {
            continue
        }
        set device [join [lrange [split $path .] 0 1] .]
        switch -regexp -matchvar match -- $letter$element {
            {^m.*(nfet|pfet)} {set type [lindex $match 1]}
            {^r} {set type resistor}
            {^q} {set type bipolar}
            default {set type other}
        }
        set all [dict get $plot $name]
        set flicker [mean [lmap index $low {expr {[lindex $part $index] * [lindex $frequencies $index]}}]]
        set white [mean [lmap index $top {expr {[lindex $all $index] - [lindex $part $index]}}]]
        if {[dict exists $sums $device]} {
            set white [expr {$white + [dict get $sums $device white]}]
            set flicker [expr {$flicker + [dict get $sums $device flicker]}]
        }
        dict set sums $device [dict create white $white flicker $flicker type $type]
    }
    set devices {}
    foreach device [lsort [dict keys $sums]] {
        set white [dict get $sums $device white]
        set flicker [dict get $sums $device flicker]
        if {$white <= $resolution * $floor && $flicker / $band_bottom <= $resolution * $bottom} continue
        dict set devices $device [dict get $sums $device]
    }
    dict set total devices $devices
    return $total
}

# RING NODES
# One open ring, held at each point by ideal sources, re-run with alter: a
# point costs one operating point and one .noise a held node, where a copy of
# the ring a point would make every .noise solve every copy. The mux's inner
# nodes become ports of a copy of the injmux made from the netlist.

proc jitter_noise::subckt {caller netlist name} {
    set text [spice::read_file $netlist]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(\[^\\n\]*)$" $text -> ports]} {
        fail $caller "no subcircuit $name in $netlist"
    }
    regexp -nocase -line -indices "^\\.subckt\\s+$name\\s" $text range
    set begin [expr {[string first \n $text [lindex $range 0]] + 1}]
    set end [string first "\n.ends" [string tolower $text] [expr {$begin - 1}]]
    if {$end < 0} {
        fail $caller "subcircuit $name in $netlist has no .ends"
    }
    set body [string range $text $begin $end]
    return [list [regexp -all -inline {\S+} $ports] $body]
}

proc jitter_noise::ring_nodes {setup folder vdd band vbn vbp points} {
    variable held
    variable rail_margin
    set vdd [supply ring_nodes $vdd]
    set vbn [measure::to_double ring_nodes vbn $vbn]
    set vbp [measure::to_double ring_nodes vbp $vbp]
    lassign [band_bits ring_nodes $band] b2 b1 b0
    lassign [paths ring_nodes $setup] header netlist
    if {[catch {llength $points} count] || $count == 0} {
        fail ring_nodes "no points"
    }

    # nodes and their voltages
    lassign [subckt ring_nodes $netlist injmux] mux_ports mux_body
    set nodes {}
    set inner {}
    set index 0
    foreach point $points {
        if {[catch {dict keys $point} keys] || [llength $keys] == 0} {
            fail ring_nodes "point $index is not a dictionary of node voltages"
        }
        if {$index == 0} {
            set nodes $keys
        } elseif {[lsort $keys] ne [lsort $nodes]} {
            fail ring_nodes "point $index holds [lsort $keys], point 0 holds [lsort $nodes]"
        }
        dict for {node level} $point {
            set level [measure::to_double ring_nodes "$node at point $index" $level]
            if {$level < -$rail_margin || $level > $vdd + $rail_margin} {
                fail ring_nodes "$node at point $index is $level V, outside the rails"
            }
        }
        incr index
    }
    foreach node $nodes {
        if {$node in $held} continue
        if {![regexp {^xmux\.([A-Za-z_][A-Za-z0-9_]*)$} $node -> name] || $name in $mux_ports
            || $name ni [regexp -all -inline {\S+} $mux_body]} {
            fail ring_nodes "$node is neither a ring node ($held) nor an inner node of the injmux"
        }
        lappend inner $name
    }

    set lines [list "jitter noise: ring nodes held, band $band" ".include \"$header\"" ".include \"$netlist\"" \
        "vdd vdd 0 $vdd" ".options sparse" \
        ".subckt jitter_injmux [join $mux_ports] [join $inner]" [string trimright $mux_body] .ends \
        "* RING" \
        "vvbn vbn 0 $vbn" "vvbp vbp 0 $vbp" \
        "vref ref 0 0" "vsel sel 0 0" "vselb selb 0 $vdd" \
        "vband2 band2 0 [expr {$b2 * $vdd}]" "vband1 band1 0 [expr {$b1 * $vdd}]" "vband0 band0 0 [expr {$b0 * $vdd}]" \
        "xmux ref fb sel selb mux vdd 0 [join [lmap name $inner {string cat inner_$name}]] jitter_injmux" \
        "xstage1 mux d1 vbn vbp band2 band1 band0 vdd 0 dstage" \
        "xstage2 d1 d2 vbn vbp band2 band1 band0 vdd 0 dstage" \
        "xstage3 d2 fb vbn vbp band2 band1 band0 vdd 0 dstage" \
        "* HELD NODES"]
    set labels {}
    set index 0
    foreach node $nodes {
        set net [expr {$node in $held ? $node : "inner_[lindex [split $node .] 1]"}]
        lappend labels $node n$index
        lappend lines "vsense_n$index $net hold_n$index 0" \
            "vhold_n$index hold_n$index 0 dc [dict get [lindex $points 0] $node] ac 1" \
            "hcurrent_n$index current_n$index 0 vsense_n$index 1"
        incr index
    }

    # every point: the operating point with the free inner nodes, then a noise run a node
    set free {}
    foreach stage {1 2 3} {
        lappend free xstage$stage.np xstage$stage.nn
    }
    lappend lines {*}[control]
    set index 0
    foreach point $points {
        foreach {node label} $labels {
            lappend lines "alter vhold_$label dc=[dict get $point $node]"
        }
        lappend lines op
        foreach net $free {
            set name free_${index}_[string map {. _} $net]
            lappend lines "let $name = v($net)" "print $name"
        }
        lappend lines "destroy all"
        foreach {node label} $labels {
            lappend lines [sweep current_$label vhold_$label] "setplot noise1" \
                "write ring_nodes_p${index}_$label.raw" "destroy all"
        }
        incr index
    }
    lappend lines .endc .end
    set log [run ring_nodes $folder ring_nodes $lines]

    set result {}
    set index 0
    foreach point $points {
        foreach net $free {
            set name free_${index}_[string map {. _} $net]
            set level [dict get [values ring_nodes $log $name] $name]
            if {$level < -$rail_margin || $level > $vdd + $rail_margin} {
                fail ring_nodes "$net settles at $level V at point $index, outside the rails"
            }
        }
        set entry {}
        foreach {node label} $labels {
            set plot [read_raw [file join $folder ring_nodes_p${index}_$label.raw]]
            dict set entry $node [spectra ring_nodes $plot]
        }
        lappend result $entry
        incr index
    }
    return $result
}

# DELAY-LINE BIAS
# S_y of the common-mode frequency error: the output kp v(vbp) + kn v(vbn)
# keeps the correlation of the two bias lines.
proc jitter_noise::bias {setup folder vdd band vctrl kp kn} {
    set vdd [supply bias $vdd]
    set vctrl [measure::to_double bias vctrl $vctrl]
    set kp [measure::to_double bias kp $kp]
    set kn [measure::to_double bias kn $kn]
    if {$kp == 0 && $kn == 0} {
        fail bias "kp and kn are both zero"
    }
    set lines [bias_deck bias $setup "delay-line bias noise at vctrl $vctrl V" $vdd $band $vctrl $kp $kn]
    lappend lines {*}[control] [sweep y vvctrl] "setplot noise1" "write bias.raw" .endc .end
    run bias $folder bias $lines
    return [spectra bias [read_raw [file join $folder bias.raw]]]
}

# LOOP GAIN AND PUMP
# The loop-gain bench's decks and readers take the corner from the signoff
# variables, so these are set to the setup's files while its decks are written.

proc jitter_noise::load_loopgain {} {
    variable root
    if {[info commands ::loopgain_bench::pump_deck] eq {}} {
        uplevel #0 [list source [file join $root bench loopgain.tcl]]
    }
}

proc jitter_noise::with_setup {caller setup script} {
    global env
    lassign [paths $caller $setup] header netlist
    set saved {}
    foreach {name value} [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist] {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    set code [catch {uplevel 1 $script} result options]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset env($name)
        }
    }
    if {$code == 1} {
        fail $caller $result
    }
    return -options $options $result
}

# The pump's current in the loop at vctrl: DN at the code that balances it
# against UP, as the loop-gain bench takes it.
proc jitter_noise::pump_point {caller setup folder vdd vctrl} {
    load_loopgain
    file mkdir $folder
    set path [file join $folder ${caller}_currents.sp]
    with_setup $caller $setup {
        loopgain_bench::pump_deck $path [list $vctrl] $vdd
        set log [spice::run $path]
        lassign [lindex [loopgain_bench::pump_entries $log [list $vctrl]] 0] level up down
        set code [loopgain::balance_code $up $down]
        set current [loopgain::pump_current $up [lindex $down $code]]
    }
    return [list $code $current]
}

proc jitter_noise::gain {setup folder vdd vctrl n kt} {
    set vdd [supply gain $vdd]
    set vctrl [measure::to_double gain vctrl $vctrl]
    set kt [measure::to_double gain kt $kt]
    lassign [pump_point gain $setup $folder $vdd $vctrl] code current
    set path [file join $folder gain_capacitance.sp]
    with_setup gain $setup {
        loopgain_bench::capacitance_deck $path [list $vctrl] $vdd
        set capacitance [lindex [loopgain_bench::capacitances [spice::run $path] [list $vctrl]] 0]
        set value [loopgain::gain $n $kt $current $capacitance]
    }
    return [dict create gain $value current $current capacitance $capacitance code $code]
}

# Noise charge of one compare with UP and DN on for on_time: the white part
# over the window and the 1/f part as a slowly moving current, both as time at
# the pump's current. The white density is the band's, and the mirrors' poles
# lower it above about 100 MHz, so a window of a few 100 ps is overstated.
proc jitter_noise::pump_times {white flicker current on_time} {
    foreach name {white flicker current on_time} {
        set $name [measure::to_double pump_times $name [set $name]]
    }
    if {!($current > 0 && $on_time > 0)} {
        fail pump_times "current $current A and on time $on_time s must be positive"
    }
    if {$white < 0 || $flicker < 0} {
        fail pump_times "negative density (white $white, flicker $flicker)"
    }
    return [dict create white [expr {sqrt($white * $on_time / 2.0) / $current}] \
        flicker [expr {$flicker * $on_time * $on_time / ($current * $current)}]]
}

# The PFD's overlap at lock: ref and fb rise together at its pins through
# equal drivers, gate open, UP and DN into the pump at vctrl. The overlap
# runs from the later rise of UP and DN to the earlier fall.
proc jitter_noise::on_time {setup folder vdd vctrl code} {
    set half [expr {$vdd / 2.0}]
    set lines [head on_time $setup "PFD overlap at lock" $vdd]
    foreach {net delay width} {ref 2n 5n fb 2n 0.6n gate 1n 2.25n} {
        lappend lines "v_$net ${net}_src 0 pulse(0 $vdd $delay 100p 100p $width 20n)" \
            "r_$net ${net}_src ${net}_in 100" \
            "xn_${net}1 ${net}_mid ${net}_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1" \
            "xp_${net}1 ${net}_mid ${net}_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2" \
            "xn_${net}2 $net ${net}_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1" \
            "xp_${net}2 $net ${net}_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2" \
            "cw_$net $net 0 5f"
    }
    lappend lines "ven en 0 $vdd" \
        "xpfd ref fb gate up upb dn dnb early win vdd 0 pfd" \
        "xcp up upb dn dnb en trim4 trim3 trim2 trim1 trim0 ipump vctrl vdd 0 cpump" \
        "xbias en ipump idl vpre vdd 0 bias" \
        "xn_idl idl idl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10" \
        "vhold vctrl 0 $vctrl" \
        "cw_early early 0 20f" "cw_win win 0 20f"
    foreach net {up upb dn dnb} {
        lappend lines "cw_$net $net 0 5f"
    }
    foreach bit {4 3 2 1 0} {
        lappend lines "vtrim$bit trim$bit 0 [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    lappend lines .control "set num_threads=1" "save v(up) v(dn)" "tran 1p 4n 0 2p" \
        "meas tran up_rise when v(up)=$half rise=1" "meas tran up_fall when v(up)=$half fall=1" \
        "meas tran dn_rise when v(dn)=$half rise=1" "meas tran dn_fall when v(dn)=$half fall=1" .endc .end
    set log [run on_time $folder on_time $lines]
    set found [values on_time $log {up_rise up_fall dn_rise dn_fall}]
    dict with found {}
    return [overlap $up_rise $up_fall $dn_rise $dn_fall]
}

proc jitter_noise::overlap {up_rise up_fall dn_rise dn_fall} {
    foreach name {up_rise up_fall dn_rise dn_fall} {
        set $name [measure::to_double overlap $name [set $name]]
    }
    set result [expr {min($up_fall, $dn_fall) - max($up_rise, $dn_rise)}]
    if {!($result > 0)} {
        fail overlap "UP and DN do not overlap (UP $up_rise to $up_fall s, DN $dn_rise to $dn_fall s)"
    }
    return $result
}

# The pump's output current noise with UP and DN both on and vctrl held. The
# template's .save card would leave the noise plot empty, so it is dropped.
proc jitter_noise::pump {setup folder vdd vctrl} {
    set vdd [supply pump $vdd]
    set vctrl [measure::to_double pump vctrl $vctrl]
    lassign [pump_point pump $setup $folder $vdd $vctrl] code current
    set overlap [on_time $setup $folder $vdd $vctrl $code]
    with_setup pump $setup {
        set template [loopgain_bench::template]
        set body [regsub -all -line {^\.save .*$} [lindex $template 0] {}]
        set lines [list "jitter noise: pump with UP and DN on at vctrl $vctrl V" \
            {*}[lrange [split $body \n] 1 end] {*}[lrange $template 1 end-1] \
            "hpump pump_current 0 vhold 1" ".options sparse" {*}[control] \
            "alter vhold dc=$vctrl" {*}[loopgain_bench::pump_inputs 1 1 $vdd] \
            {*}[loopgain_bench::trim_alters $code $vdd] \
            [sweep pump_current vhold] "setplot noise1" "write pump.raw" .endc .end]
    }
    run pump $folder pump $lines
    set spectrum [spectra pump [read_raw [file join $folder pump.raw]]]
    set times [pump_times [dict get $spectrum white] [dict get $spectrum flicker] $current $overlap]
    return [dict create white [dict get $times white] flicker [dict get $times flicker] current $current \
        on_time $overlap code $code density [dict get $spectrum white] density_flicker [dict get $spectrum flicker] \
        devices [dict get $spectrum devices]]
}

# REFERENCE PATH
# The receiver's output voltage noise at its switching point, as the time
# error of an edge of the given slope: the white part integrated over the
# node's bandwidth, and the 1/f coefficient.
proc jitter_noise::reference_times {integral flicker slope} {
    foreach name {integral flicker slope} {
        set $name [measure::to_double reference_times $name [set $name]]
    }
    if {!($slope > 0)} {
        fail reference_times "edge slope $slope V/s is not positive"
    }
    if {$integral < 0 || $flicker < 0} {
        fail reference_times "negative noise (integral $integral, flicker $flicker)"
    }
    return [dict create white [expr {sqrt($integral) / $slope}] flicker [expr {$flicker / ($slope * $slope)}]]
}

# refrx from its 50 ohm source into the mux and the PFD, as the core wires it,
# with the mux in its injected state. The PFD's latches need gmin stepping at
# every .dc point at ff and -40 C, so ref carries the PFD's input gate pair in
# its place. The input is held where the output crosses half supply, found by
# two .dc sweeps. The rising output edge's
# slope is taken between 45 and 55% of the supply in a transient with 200 ps
# input edges (10 to 90%).
proc jitter_noise::reference {setup folder vdd} {
    variable reference_stop
    set vdd [supply reference $vdd]
    set half [expr {$vdd / 2.0}]
    set lines [head reference $setup "reference receiver at its switching point" $vdd]
    lappend lines "vref source 0 dc 0 ac 1 pulse(0 $vdd 1n 250p 250p 2n 5n)" \
        "rsource source ref_in 50" \
        "xrx ref_in ref vdd 0 refrx" \
        "cw_ref ref 0 3f" \
        "* LOADS" \
        "vsel sel 0 $vdd" "vselb selb 0 0" "vfb fb 0 0" \
        "xmux ref fb sel selb mux vdd 0 injmux" \
        "xp_pfd pfd_input ref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2" \
        "xn_pfd pfd_input ref pfd_stack 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.2" \
        "xn_pfd_stack pfd_stack vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.2" \
        "cw_mux mux 0 3f"
    lappend lines {*}[control] \
        "tran 1p 2.5n 0 1p" \
        "meas tran early when v(ref)=[expr {0.45 * $vdd}] rise=1" \
        "meas tran late when v(ref)=[expr {0.55 * $vdd}] rise=1" \
        "let slope = [expr {0.1 * $vdd}]/(late - early)" "print slope" "destroy all" \
        "dc vref 0 $vdd 0.01" \
        "meas dc coarse when v(ref)=$half rise=1" \
        "let low = coarse - 0.01" "let high = coarse + 0.01" \
        "set low = \"\$&low\"" "set high = \"\$&high\"" "destroy all" \
        "dc vref \$low \$high 0.0001" \
        "meas dc level when v(ref)=$half rise=1" "print level" "set level = \"\$&level\"" "destroy all" \
        "alter vref dc=\$level" "op" "let crossing = v(ref)" "print crossing" "destroy all" \
        [sweep ref vref $reference_stop] "setplot noise1" "write reference.raw" .endc .end
    set log [run reference $folder reference $lines]
    set found [values reference $log {slope level crossing}]
    dict with found {}
    if {abs($crossing - $half) > 0.05 * $vdd} {
        fail reference "the held output sits at $crossing V, not at half supply"
    }
    set plot [read_raw [file join $folder reference.raw]]
    set spectrum [spectra reference $plot]
    set flicker [dict get $spectrum flicker]
    set white {}
    foreach frequency [vector reference $plot frequency] value [vector reference $plot onoise_spectrum] {
        lappend white [expr {max(0.0, $value - $flicker / $frequency)}]
    }
    set integral [integrate [vector reference $plot frequency] $white]
    set times [reference_times $integral $flicker $slope]
    return [dict create white [dict get $times white] flicker [dict get $times flicker] slope $slope \
        level $level voltage [expr {sqrt($integral)}] density_flicker $flicker devices [dict get $spectrum devices]]
}
