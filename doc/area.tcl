set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spice.tcl]

namespace eval area {
    variable root $::root
    variable lambda_um 0.01             ;# sky130A's Magic lambda
    variable drawn etspc_counter
    variable layout build/layout/etspc_counter.gds
    variable levels {spice/delay_line.spice spice/mdll_core.spice}
    variable top mdll_core
    variable pnp_cell sky130A/libs.ref/sky130_fd_pr/mag/sky130_fd_pr__rf_pnp_05v5_W0p68L0p68.mag
    variable flow_report logs/sky130hd/phemul_ctrl/base/6_report.json
}

# MAGIC BOUNDING BOX
# The box of every paint rectangle and every subcell's box under its
# transform, in um. The checkpaint halo is left out.

proc area::mag_bbox {path} {
    variable lambda_um
    if {![file isfile $path]} {
        error "area::mag_bbox: no layout $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "area::mag_bbox: $path is not a Magic layout"
    }
    if {[lsearch -exact $lines "tech sky130A"] < 0} {
        error "area::mag_bbox: $path is not drawn in sky130A"
    }

    set scale {}
    set section {}
    set transform {}
    set boxes {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                lassign [lrange $words 1 end] up down
                if {![string is integer -strict $up] || ![string is integer -strict $down] || $down <= 0} {
                    error "area::mag_bbox: $path line $number has a bad magscale"
                }
                set scale [expr {$lambda_um * $up / double($down)}]
            }
            << {
                set section [lindex $words 1]
            }
            rect {
                if {$section eq "checkpaint"} continue
                lappend boxes [corners $path $number [lrange $words 1 end]]
            }
            use {
                set transform {}
            }
            transform {
                set transform [lrange $words 1 end]
                if {[llength $transform] != 6 || [lsearch -not -regexp $transform {^-?[0-9]+$}] >= 0} {
                    error "area::mag_bbox: $path line $number has a bad transform"
                }
            }
            box {
                if {$transform eq {}} {
                    error "area::mag_bbox: $path line $number has a subcell box without a transform"
                }
                lassign [corners $path $number [lrange $words 1 end]] x1 y1 x2 y2
                lassign $transform a b c d e f
                set xs {}
                set ys {}
                foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
                    lappend xs [expr {$a * $x + $b * $y + $c}]
                    lappend ys [expr {$d * $x + $e * $y + $f}]
                }
                lappend boxes [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                set transform {}
            }
            array {
                error "area::mag_bbox: $path line $number holds an arrayed subcell, which is not read"
            }
        }
    }
    if {$scale eq {}} {
        error "area::mag_bbox: $path has no magscale"
    }
    if {[llength $boxes] == 0} {
        error "area::mag_bbox: $path holds no geometry"
    }
    set result {}
    foreach index {0 1} {
        lappend result [expr {$scale * [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box $index}]]}]
    }
    foreach index {2 3} {
        lappend result [expr {$scale * [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box $index}]]}]
    }
    return $result
}

proc area::corners {path number values} {
    if {[llength $values] < 4 || [lsearch -not -regexp [lrange $values 0 3] {^-?[0-9]+$}] >= 0} {
        error "area::mag_bbox: $path line $number is not a box of four integers"
    }
    lassign $values x1 y1 x2 y2
    if {$x2 < $x1 || $y2 < $y1} {
        error "area::mag_bbox: $path line $number has its corners swapped"
    }
    return [list $x1 $y1 $x2 $y2]
}

# GDS BOUNDING BOX
# The top structure's box through every reference, in um. Magic adds the
# implant layers only when it writes GDS, so this box is a little larger
# than the .mag file's and is the one sign-off reports. Text is left out.

proc area::gds_real {bytes} {
    binary scan $bytes cu1cu7 head rest
    set mantissa 0
    foreach byte $rest {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / 72057594037927936.0 * pow(16, ($head & 0x7f) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

proc area::gds_bbox {path} {
    if {![file isfile $path]} {
        error "area::gds_bbox: no layout $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set structures {}
    set referenced {}
    set unit {}
    set name {}
    set element {}
    set offset 0
    set size [string length $data]
    while {$offset < $size} {
        if {$offset + 4 > $size || ![binary scan $data @${offset}Sucucu length type kind] || $length < 4 \
                || $offset + $length > $size} {
            error "area::gds_bbox: $path is cut or garbled at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        switch -- $type {
            3 {
                if {[string length $body] != 16} {
                    error "area::gds_bbox: $path has a bad UNITS record"
                }
                set unit [expr {[gds_real [string range $body 8 15]] * 1e6}]
            }
            6 {
                set name [string trimright $body \0]
                dict set structures $name {boxes {} refs {}}
            }
            7 {
                set name {}
            }
            8 - 9 - 45 {
                set element [dict create kind shape width 0]
            }
            10 {
                set element [dict create kind ref strans 0 angle 0.0 mag 1.0]
            }
            11 {
                error "area::gds_bbox: $path holds an arrayed reference, which is not read"
            }
            12 {
                set element [dict create kind text]
            }
            15 {
                binary scan $body I width
                dict set element width [expr {abs($width)}]
            }
            16 {
                binary scan $body I* points
                dict set element xy $points
            }
            17 {
                if {$name eq {} || $element eq {} || ![dict exists $element xy]} {
                    error "area::gds_bbox: $path has an element without a structure or points near byte $offset"
                }
                set points [dict get $element xy]
                switch -- [dict get $element kind] {
                    shape {
                        set half [expr {[dict get $element width] / 2.0}]
                        set xs [lmap {x y} $points {set x}]
                        set ys [lmap {x y} $points {set y}]
                        dict with structures $name {
                            lappend boxes [list [expr {[tcl::mathfunc::min {*}$xs] - $half}] \
                                [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
                                [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]]
                        }
                    }
                    ref {
                        dict with structures $name {
                            lappend refs [dict remove $element kind]
                        }
                        dict set referenced [dict get $element sname] 1
                    }
                }
                set element {}
            }
            18 {
                dict set element sname [string trimright $body \0]
            }
            26 {
                binary scan $body Su flags
                dict set element strans $flags
            }
            27 {
                dict set element mag [gds_real $body]
            }
            28 {
                dict set element angle [gds_real $body]
            }
        }
    }
    if {$unit eq {}} {
        error "area::gds_bbox: $path has no UNITS record"
    }
    set tops [lmap structure [dict keys $structures] {
        if {[dict exists $referenced $structure]} continue
        set structure
    }]
    if {[llength $tops] != 1} {
        error "area::gds_bbox: $path has [llength $tops] top structures, expected one"
    }
    variable gds_boxes {}
    set box [structure_box $structures [lindex $tops 0] 0]
    return [lmap value $box {expr {$value * $unit}}]
}

proc area::structure_box {structures name depth} {
    variable gds_boxes
    if {[dict exists $gds_boxes $name]} {
        return [dict get $gds_boxes $name]
    }
    if {![dict exists $structures $name]} {
        error "area::gds_bbox: reference to a missing structure $name"
    }
    if {$depth > 20} {
        error "area::gds_bbox: references nest more than 20 deep at $name"
    }
    set boxes [dict get $structures $name boxes]
    foreach ref [dict get $structures $name refs] {
        lassign [structure_box $structures [dict get $ref sname] [expr {$depth + 1}]] x1 y1 x2 y2
        set angle [dict get $ref angle]
        set turns [expr {round($angle / 90.0)}]
        if {abs($angle - 90.0 * $turns) > 1e-9} {
            error "area::gds_bbox: $name places [dict get $ref sname] at $angle degrees"
        }
        set mirror [expr {([dict get $ref strans] & 0x8000) ? -1 : 1}]
        set scale [dict get $ref mag]
        lassign [dict get $ref xy] dx dy
        set xs {}
        set ys {}
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set y [expr {$mirror * $y}]
            foreach turn [lrepeat [expr {$turns & 3}] 1] {
                lassign [list [expr {-$y}] $x] x y
            }
            lappend xs [expr {$scale * $x + $dx}]
            lappend ys [expr {$scale * $y + $dy}]
        }
        lappend boxes [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    if {[llength $boxes] == 0} {
        error "area::gds_bbox: structure $name holds no geometry"
    }
    set box [list [tcl::mathfunc::min {*}[lmap item $boxes {lindex $item 0}]] \
        [tcl::mathfunc::min {*}[lmap item $boxes {lindex $item 1}]] \
        [tcl::mathfunc::max {*}[lmap item $boxes {lindex $item 2}]] \
        [tcl::mathfunc::max {*}[lmap item $boxes {lindex $item 3}]]]
    dict set gds_boxes $name $box
    return $box
}

# DEVICE AREA
# Each device of a leaf cell's schematic netlist by its own dimensions, in
# um2, times its m:
#   MOS: each finger's channel and one source or drain strip more than the
#     fingers, each as long as the netlist's own ad gives (W/nf x sd)
#   MIM capacitor: W x L
#   poly resistor: its body, the width in its name times L
#   pnp: the kit's fixed cell
# Returns {mos um2 passive um2 devices count}.

proc area::parameter {line name} {
    if {![regexp "(?:^|\\s)$name=(\\S+)" $line -> value]} {
        return {}
    }
    return $value
}

proc area::number {cell line name {default {}}} {
    set value [parameter $line $name]
    if {$value eq {}} {
        if {$default ne {}} {
            return $default
        }
        error "area: $cell has a device without $name: \"[string range $line 0 60]\""
    }
    if {![regexp $measure::number_pattern $value] || !($value > 0)} {
        error "area: $cell has a device whose $name is not a positive number: \"$value\""
    }
    return [expr {double($value)}]
}

proc area::device_areas {cell text pnp_area} {
    set lines [spice::joined_lines $text]
    set mos 0.0
    set passive 0.0
    set count 0
    foreach line $lines {
        if {![string match -nocase x* $line]} continue
        if {![regexp {\s(sky130_fd_pr__\S+)} $line -> model]} {
            error "area: $cell holds an instance that is not a kit device: \"[string range $line 0 60]\""
        }
        set m [number $cell $line m 1]
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            set width [number $cell $line W]
            set length [number $cell $line L]
            set fingers [number $cell $line nf 1]
            if {![regexp {ad='[^']*W/nf \* ([0-9.]+)'} $line -> strip]} {
                error "area: $cell has a transistor whose ad gives no source or drain length"
            }
            set mos [expr {$mos + $m * ($width / $fingers) * ($fingers * $length + ($fingers + 1) * $strip)}]
        } elseif {[regexp {^sky130_fd_pr__cap_mim_m3_[12]$} $model]} {
            set passive [expr {$passive + $m * [number $cell $line W] * [number $cell $line L]}]
        } elseif {[regexp {^sky130_fd_pr__res_x?high_po_([0-9])p([0-9]+)$} $model -> whole fraction]} {
            set passive [expr {$passive + $m * double("$whole.$fraction") * [number $cell $line L]}]
        } elseif {$model eq "sky130_fd_pr__pnp_05v5_W0p68L0p68"} {
            if {$pnp_area eq {}} {
                error "area: $cell holds a pnp, and the kit's pnp cell was not read"
            }
            set passive [expr {$passive + $m * $pnp_area}]
        } else {
            error "area: $cell holds $model, whose area is not known here"
        }
        incr count
    }
    if {$count == 0} {
        error "area: $cell holds no device"
    }
    return [dict create mos $mos passive $passive devices $count]
}

# INSTANCES
# Leaf cells under the top level, counted through the levels' netlists.

proc area::leaf_counts {texts top} {
    set children {}
    foreach text $texts {
        set current {}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [lindex $words 1]
                dict set children $current {}
            } elseif {$first eq ".ends"} {
                set current {}
            } elseif {$current ne {} && [string match x* $first]} {
                dict lappend children $current [lindex $words end]
            }
        }
    }
    if {![dict exists $children $top]} {
        error "area: no level $top"
    }
    set counts {}
    set queue [list $top]
    for {set depth 0} {[llength $queue] && $depth < 10} {incr depth} {
        set next {}
        foreach name $queue {
            foreach child [dict get $children $name] {
                if {[dict exists $children $child]} {
                    lappend next $child
                } else {
                    dict incr counts $child
                }
            }
        }
        set queue $next
    }
    if {[llength $queue]} {
        error "area: the levels under $top nest more than 10 deep"
    }
    return $counts
}

# LOGIC
# The routed block's figures from the flow's final report: cell area, core
# and die. Each key must be there once.

proc area::flow_figures {path} {
    if {![file isfile $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach {name key} {cells finish__design__instance__area__stdcell core finish__design__core__area \
            die finish__design__die__area} {
        set found [regexp -all -inline "\"$key\": (\[^,\\s\]+)" $text]
        if {[llength $found] != 2} {
            error "area: $path gives $key [expr {[llength $found] / 2}] times, expected once"
        }
        set value [lindex $found 1]
        if {![regexp $measure::number_pattern $value] || !($value > 0)} {
            error "area: $path gives $key as \"$value\""
        }
        dict set result $name $value
    }
    return $result
}

# TABLE

proc area::read_file {path} {
    if {![file isfile $path]} {
        error "area: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc area::main {flow} {
    variable root
    variable drawn
    variable layout
    variable levels
    variable top
    variable pnp_cell
    variable flow_report
    global env

    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    lassign [mag_bbox [file join $pdk $pnp_cell]] x1 y1 x2 y2
    set pnp_area [expr {($x2 - $x1) * ($y2 - $y1)}]

    set counts [leaf_counts [lmap level $levels {read_file [file join $root $level]}] $top]
    set devices {}
    dict for {cell count} $counts {
        set netlist [file join $root build xschem $cell.spice]
        if {![file isfile $netlist]} {
            error "area: no schematic netlist $netlist (make netlists)"
        }
        dict set devices $cell [device_areas $cell [read_file $netlist] $pnp_area]
    }
    if {![dict exists $devices $drawn]} {
        error "area: the drawn cell $drawn is not under $top"
    }

    lassign [gds_bbox [file join $root $layout]] x1 y1 x2 y2
    set drawn_area [expr {($x2 - $x1) * ($y2 - $y1)}]
    set drawn_devices [expr {[dict get $devices $drawn mos] + [dict get $devices $drawn passive]}]
    set factor [expr {$drawn_area / $drawn_devices}]

    # The factor comes from a cell of small transistors and routing channels.
    # A capacitor or resistor needs far less room around it, so low gives
    # the same estimate with the passives at their own size.
    set format "%-14s %9s %9s %11s %10s %9s %9s  %s"
    puts [format $format block instances mos_um2 passive_um2 device_um2 area_um2 low_um2 source]
    set total 0.0
    set total_low 0.0
    dict for {cell count} $counts {
        set mos [expr {$count * [dict get $devices $cell mos]}]
        set passive [expr {$count * [dict get $devices $cell passive]}]
        set sum [expr {$mos + $passive}]
        if {$cell eq $drawn} {
            set estimate [expr {$count * $drawn_area}]
            set low $estimate
            set source [format "drawn layout, bounding box %.2f by %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        } else {
            set estimate [expr {$sum * $factor}]
            set low [expr {$mos * $factor + $passive}]
            set source "estimate from the schematic"
        }
        set total [expr {$total + $estimate}]
        set total_low [expr {$total_low + $low}]
        puts [format $format $cell $count [format %.1f $mos] [format %.1f $passive] [format %.1f $sum] \
            [format %.0f $estimate] [format %.0f $low] $source]
    }
    puts [format $format "analog" {} {} {} {} [format %.0f $total] [format %.0f $total_low] "drawn counter and estimates"]

    set report [file join $flow $flow_report]
    set logic [flow_figures $report]
    if {$logic eq {}} {
        puts [format $format logic 1 {} {} {} "not run" "not run" "no flow report $report"]
        puts [format $format "IP" {} {} {} {} [format %.0f $total] [format %.0f $total_low] \
            "without the logic, whose flow was not run"]
    } else {
        foreach {label key source} [list "logic cells" cells "flow report, standard cells after routing" \
                "logic block" die [format "flow report, die of the routed block (core %.0f um2)" [dict get $logic core]]] {
            set value [format %.0f [dict get $logic $key]]
            puts [format $format $label 1 {} {} {} $value $value $source]
        }
        puts [format $format "IP" {} {} {} {} [format %.0f [expr {$total + [dict get $logic die]}]] \
            [format %.0f [expr {$total_low + [dict get $logic die]}]] "analog and the logic's die"]
    }
    puts [format "layout factor = %.3f (drawn %s %.1f um2 over its devices %.1f um2)" $factor $drawn $drawn_area $drawn_devices]
    puts [format "pnp cell = %.2f um2 (the kit's fixed pnp_05v5_W0p68L0p68)" $pnp_area]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set flow [file join $root build flow]
    foreach {option value} $argv {
        switch -- $option {
            -flow { set flow [file normalize $value] }
            default {
                puts stderr "area: unknown option $option (-flow)"
                exit 2
            }
        }
    }
    if {[catch {area::main $flow} message]} {
        puts stderr $message
        exit 1
    }
}
