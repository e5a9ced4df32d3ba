source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval jitter_noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable start 1e3                  ;# noise sweeps, Hz
    variable stop 1e9
    variable reference_stop 10e9
    variable per_decade 10
    variable band_top 50e6              ;# top of the jitter band
    variable step 0.01                  ;# vctrl step of the bias slopes, V
    variable rail_margin 0.05           ;# a free node this far outside the rails is a bad DC solution, V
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

proc jitter_noise::run {caller folder name lines} {
    file mkdir $folder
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
