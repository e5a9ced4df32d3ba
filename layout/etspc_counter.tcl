# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/etspc_counter.tcl
#
# Three row pairs, each from the bottom: vss rail over a p-tap strip,
# channel B (nfet sources and drains), nfet row, channel M (gates), pfet row,
# channel A (pfet sources and drains), vdd rail over an n-tap strip. The
# devices and their nets come from the schematic netlist, so the drawn sizes
# are the schematic's. Every terminal drops in metal1 to its net's metal2
# track in the channel beside it, and a net in more than one channel has one
# metal3 column through all of them.

set netlist build/xschem/etspc_counter.spice
set out build/layout

# ROWS
# Groups of schematic devices, by name, from the bottom row up: the tc
# register beside the retiming flops it arms, with the mux and d1 pins, then
# the low counter bits around the clock buffer, then the top bit and the
# start and ratio logic that feed them.
set rows {
    {tcreg arm arminv clear clearinv selnand selnor comparenor delay1 delay2 delay3 delay4 gatenor}
    {matchtg bit0inv bit0 clockbuf1 clockbuf2 clock tcinv toggleaoi bit1inv bit1}
    {nsel1inv nsel0inv oddaoi firstnor bit2 loadinv loadnand sync2inv sync2 sync1}
}

# RULES
# Sizes in um. A finger is at most finger_max wide, so that the rows stay
# short; a wider device is drawn as equal fingers side by side.
set finger_max 2.0
set track_pitch 0.44
set track_width 0.14
set column_pitch 0.66
set column_width 0.33
set stub_width 0.14
set rail_width 0.48
set pitch 1.0

# NETLIST
proc read_devices {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set devices {}
    set ports {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+etspc_counter\s+(.*)$} $line -> names]} {
            set ports $names
        }
        if {![regexp {^XM(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(n|p)fet_01v8\s} $line -> name d g s b type]} {
            continue
        }
        if {![regexp {\sL=([0-9.]+)} $line -> l] || ![regexp {\sW=([0-9.]+)} $line -> w] \
                || ![regexp {\snf=([0-9]+)\s} $line -> nf]} {
            error "$path: no L, W or nf on XM$name"
        }
        lappend devices [dict create name $name type $type d $d g $g s $s b $b w $w l $l nf $nf]
    }
    if {[llength $devices] == 0 || [llength $ports] == 0} {
        error "$path: no etspc_counter subcircuit with devices"
    }
    return [list $ports $devices]
}

proc group_of {name} {
    global rows
    set row 0
    foreach groups $rows {
        foreach group $groups {
            if {[string match ${group}_* $name]} {
                return [list $row $group]
            }
        }
        incr row
    }
    error "device XM$name is in no row"
}

# Equal fingers of at most finger_max, at least as many as the schematic's,
# each on the 0.01 um grid.
proc fingers {w nf} {
    global finger_max
    set count [expr {max($nf, int(ceil($w / $finger_max - 1e-9)))}]
    while {abs(round($w * 100 / $count) - $w * 100 / $count) > 1e-6} {
        incr count
    }
    return [lrepeat $count [expr {$w / $count}]]
}

# PAINT
proc internal {um} {
    return [expr {int(round($um * 200))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# One device of the kit's generator with its origin at x y.
proc place {type w l x y} {
    global cells
    set key $type/$w/$l
    if {![dict exists $cells $key]} {
        set contacts [expr {$type eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l $l nf 1 m 1 guard 0 full_metal 0 {*}$contacts]
    }
    box values 0 0 0 0
    getcell [dict get $cells $key] child 0 0 parent [internal $x] [internal $y]
}

# LAYOUT
lassign [read_devices $netlist] ports devices
set cells {}
drc off
snap internal
cellname create etspc_counter
load etspc_counter -silent

# Place each group's fingers from one cursor, nfets on the half-micron grid
# and pfets on the whole micron, so that no nfet gate drop meets a pfet one.
# cursor: row -> right diffusion edge of the last pfet and nfet
# terminals: list of {row channel net x width type}
set terminals {}
set placed {}
set cursor {}
set previous {}
foreach device $devices {
    lassign [group_of [dict get $device name]] row group
    if {$previous ne "$row $group"} {
        set edge [expr {[dict exists $cursor $row] ? [tcl::mathfunc::max {*}[dict get $cursor $row]] : 1.0}]
        dict set cursor $row [list $edge $edge]
        set previous "$row $group"
    }
    set type [dict get $device type]
    set l [dict get $device l]
    set half [expr {$l / 2 + 0.29}]
    set side [expr {$type eq "n" ? 1 : 0}]
    set grid [expr {$type eq "n" ? 0.5 : 0.0}]
    foreach w [fingers [dict get $device w] [dict get $device nf]] {
        set edge [lindex [dict get $cursor $row] $side]
        set x [expr {ceil(($edge + 0.27 + $half - $grid) / $pitch - 1e-9) * $pitch + $grid}]
        lappend placed [list $row $type $w $l $x]
        dict set cursor $row [lreplace [dict get $cursor $row] $side $side [expr {$x + $half}]]
        set offset [expr {$l / 2 + 0.145}]
        set outer [expr {$type eq "n" ? "B" : "A"}]
        lappend terminals [list $row $outer [dict get $device d] [expr {$x - $offset}] $w $type] \
            [list $row M [dict get $device g] $x $w $type] \
            [list $row $outer [dict get $device s] [expr {$x + $offset}] $w $type]
    }
}
set width [expr {ceil([tcl::mathfunc::max {*}[concat {*}[dict values $cursor]]]) + 1.0}]

# TRACKS
# Nets that don't overlap share a track. spans: row/channel -> net -> {low high}
proc assign_tracks {intervals} {
    set ends {}
    set result {}
    foreach {net low high} [lsort -stride 3 -index 1 -real $intervals] {
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.2 > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set result $net $track
    }
    return $result
}

set rails {vdd vss}
set spans {}
foreach terminal $terminals {
    lassign $terminal row channel net x
    if {$net in $rails} {
        continue
    }
    dict lappend spans $net [list $row $channel $x]
}

# Columns first, near the middle of each net's terminals, so that the tracks
# reach them. Two columns that share a row stand at least a column pitch apart.
set top_row [expr {[llength $rows] - 1}]
set columns {}
set taken {}
dict for {net places} $spans {
    set channels [lsort -unique [lmap place $places {lrange $place 0 1}]]
    if {[llength $channels] < 2 && $net ni $ports} continue
    set xs [lsort -real [lmap place $places {lindex $place 2}]]
    set used [lsort -integer [lmap place $places {lindex $place 0}]]
    set low [lindex $used 0]
    set high [expr {$net in $ports ? $top_row : [lindex $used end]}]
    set middle [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $column_pitch)}]
    for {set k 0} {1} {incr k} {
        set slot [expr {$middle + ($k % 2 ? ($k + 1) / 2 : -$k / 2)}]
        set clash 0
        foreach {other olow ohigh} $taken {
            if {$other == $slot && $olow <= $high && $ohigh >= $low} {
                set clash 1
            }
        }
        set cx [expr {$slot * $column_pitch}]
        if {!$clash && $cx > 1.0 && $cx < $width - 1.0} break
    }
    lappend taken $slot $low $high
    dict set columns $net $cx
}

set tracks {}
foreach row [lsort -integer [dict keys $cursor]] {
    foreach channel {B M A} {
        set intervals {}
        dict for {net places} $spans {
            set xs {}
            foreach place $places {
                if {[lrange $place 0 1] eq [list $row $channel]} {
                    lappend xs [lindex $place 2]
                }
            }
            if {[llength $xs] == 0} continue
            if {[dict exists $columns $net]} {
                lappend xs [dict get $columns $net]
            }
            lappend intervals $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        }
        dict set tracks $row $channel [assign_tracks $intervals]
    }
}

proc track_count {row channel} {
    global tracks
    set assigned [dict get $tracks $row $channel]
    return [expr {[dict size $assigned] ? [tcl::mathfunc::max {*}[dict values $assigned]] + 1 : 0}]
}

proc widest {type row} {
    global placed
    set widths {0}
    foreach finger $placed {
        lassign $finger r t w
        if {$r == $row && $t eq $type} {
            lappend widths $w
        }
    }
    return [tcl::mathfunc::max {*}$widths]
}

# HEIGHTS
# levels: row -> name -> y of the rails, track 0 of each channel and the
# device rows' inner diffusion edges
set levels {}
set y 0.0
foreach row [lsort -integer [dict keys $cursor]] {
    dict set levels $row vss [expr {$y + $rail_width / 2}]
    set y [expr {$y + $rail_width + 0.35}]
    dict set levels $row B $y
    set y [expr {$y + [track_count $row B] * $track_pitch + 0.3 + [widest n $row]}]
    dict set levels $row n_top $y
    set y [expr {$y + 0.7}]
    dict set levels $row M $y
    set y [expr {$y + max([track_count $row M] - 1, 0) * $track_pitch + 0.75}]
    dict set levels $row p_bottom $y
    set y [expr {$y + [widest p $row] + 0.45}]
    dict set levels $row A $y
    set y [expr {$y + [track_count $row A] * $track_pitch + 0.3}]
    dict set levels $row vdd [expr {$y + $rail_width / 2}]
    set y [expr {$y + $rail_width + 1.2}]
}
set height [expr {$y - 1.2}]

proc track_y {row channel net} {
    global levels tracks track_pitch
    return [expr {[dict get $levels $row $channel] + [dict get $tracks $row $channel $net] * $track_pitch}]
}

# DEVICES
foreach finger $placed {
    lassign $finger row type w l x
    if {$type eq "n"} {
        place n $w $l $x [expr {[dict get $levels $row n_top] - $w / 2 + 0.155}]
    } else {
        place p $w $l $x [expr {[dict get $levels $row p_bottom] + $w / 2 - 0.18}]
    }
}

# RAILS, TAPS AND WELLS
foreach row [dict keys $levels] {
    set vss [dict get $levels $row vss]
    set vdd [dict get $levels $row vdd]
    rect metal1 0 [expr {$vss - $rail_width / 2}] $width [expr {$vss + $rail_width / 2}]
    rect metal1 0 [expr {$vdd - $rail_width / 2}] $width [expr {$vdd + $rail_width / 2}]
    rect psubdiff 0.6 [expr {$vss - 0.205}] [expr {$width - 0.6}] [expr {$vss + 0.205}]
    rect psubdiffcont 0.72 [expr {$vss - 0.085}] [expr {$width - 0.72}] [expr {$vss + 0.085}]
    rect locali 0.64 [expr {$vss - 0.085}] [expr {$width - 0.64}] [expr {$vss + 0.085}]
    rect mcon 0.8 [expr {$vss - 0.085}] [expr {$width - 0.8}] [expr {$vss + 0.085}]
    rect nwell 0.4 [expr {[dict get $levels $row p_bottom] - 0.6}] [expr {$width - 0.4}] [expr {$vdd + 0.4}]
    rect nsubdiff 0.6 [expr {$vdd - 0.205}] [expr {$width - 0.6}] [expr {$vdd + 0.205}]
    rect nsubdiffcont 0.72 [expr {$vdd - 0.085}] [expr {$width - 0.72}] [expr {$vdd + 0.085}]
    rect locali 0.64 [expr {$vdd - 0.085}] [expr {$width - 0.64}] [expr {$vdd + 0.085}]
    rect mcon 0.8 [expr {$vdd - 0.085}] [expr {$width - 0.8}] [expr {$vdd + 0.085}]
}

# STUBS
# A terminal drops from its stripe or gate contact to its track, or to the
# rail. Stripes span the diffusion; gate contacts sit 0.16 to 0.39 um beyond it
# (nfet) or 0.205 to 0.435 um (pfet).
foreach terminal $terminals {
    lassign $terminal row channel net x w type
    set n_top [dict get $levels $row n_top]
    set p_bottom [dict get $levels $row p_bottom]
    if {$channel eq "M"} {
        set from [expr {$type eq "n" ? $n_top + 0.3 : $p_bottom - 0.3}]
    } else {
        set from [expr {$type eq "n" ? $n_top - $w / 2 : $p_bottom + $w / 2}]
    }
    if {$net in $rails} {
        if {($net eq "vdd") != ($type eq "p") || $channel eq "M"} {
            error "$net on a [expr {$type eq "n" ? "nfet" : "pfet"}] [expr {$channel eq "M" ? "gate" : "source or drain"}] at $x"
        }
        set to [dict get $levels $row $net]
    } else {
        set to [track_y $row $channel $net]
        via1 $x $to
    }
    rect metal1 [expr {$x - $stub_width / 2}] [expr {min($from, $to)}] [expr {$x + $stub_width / 2}] [expr {max($from, $to)}]
}

# TRACKS AND COLUMNS
set pins {}
dict for {net places} $spans {
    set ys {}
    foreach row [dict keys $tracks] {
        foreach channel {B M A} {
            if {![dict exists $tracks $row $channel $net]} continue
            set xs {}
            foreach place $places {
                if {[lrange $place 0 1] eq [list $row $channel]} {
                    lappend xs [lindex $place 2]
                }
            }
            if {[dict exists $columns $net]} {
                lappend xs [dict get $columns $net]
            }
            set ty [track_y $row $channel $net]
            lappend ys $ty
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$ty - $track_width / 2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$ty + $track_width / 2}]

            # Via pads closer than a spacing are joined at their full height,
            # which leaves no notch in the narrower track.
            set xs [lsort -real $xs]
            foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
                if {$right - $left < 0.7} {
                    rect metal2 $left [expr {$ty - 0.14}] $right [expr {$ty + 0.14}]
                }
            }
        }
    }
    if {![dict exists $columns $net]} continue
    set cx [dict get $columns $net]
    foreach ty $ys {
        via2 $cx $ty
    }
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
    set top [expr {max([tcl::mathfunc::max {*}$ys] + 0.165, $bottom + 0.75)}]
    rect metal3 [expr {$cx - $column_width / 2}] $bottom [expr {$cx + $column_width / 2}] $top
    dict set pins $net [list [expr {$cx - 0.165}] [expr {$top - 0.33}] [expr {$cx + 0.165}] $top]
}

# PORTS
# Signals on their own metal3 columns, to be reached from metal4 above; vdd
# and vss on metal2 straps at the sides, joined to every rail.
foreach net $ports {
    if {$net in $rails} continue
    box values {*}[lmap um [dict get $pins $net] {internal $um}]
    label $net c metal3
    port make
}
foreach {net x} [list vdd 0.3 vss [expr {$width - 0.3}]] {
    rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
    foreach row [dict keys $levels] {
        via1 $x [dict get $levels $row $net]
    }
    box values [internal [expr {$x - 0.2}]] [internal [expr {$height - 1.0}]] [internal [expr {$x + 0.2}]] [internal $height]
    label $net c metal2
    port make
}

# OUTPUT
select top cell
file mkdir $out
cd $out
writeall force
gds write etspc_counter.gds
puts [format "etspc_counter: %.2f x %.2f um, %d fingers" $width [expr {$height + 0.165}] [llength $placed]]
foreach row [dict keys $levels] {puts "row $row: tracks B [track_count $row B] M [track_count $row M] A [track_count $row A], nfet [widest n $row], pfet [widest p $row]"}
quit -noprompt
