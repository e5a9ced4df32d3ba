source [file join $::repository doc area.tcl]

namespace eval test_area {
    variable count 0
}

# GDS WRITER
# Just enough of the format for the reader: records, eight-byte reals, and
# rectangles and references in structures.

proc test_area::record {type kind {body {}}} {
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $kind]$body
}

proc test_area::real {value} {
    if {$value == 0} {
        return [binary format cu8 {0 0 0 0 0 0 0 0}]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 72057594037927936.0))}]
    set bytes {}
    for {set index 0} {$index < 7} {incr index} {
        set bytes [linsert $bytes 0 [expr {$mantissa & 0xff}]]
        set mantissa [expr {$mantissa >> 8}]
    }
    return [binary format cu8 [list [expr {$sign | ($exponent + 64)}] {*}$bytes]]
}

proc test_area::name {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc test_area::rectangle {x1 y1 x2 y2} {
    return [record 8 0][record 13 2 [binary format S 1]][record 14 2 [binary format S 0]][record 16 3 \
        [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]][record 17 0]
}

proc test_area::reference {name x y {angle 0} {strans 0}} {
    set text [record 10 0][record 18 6 [name $name]]
    if {$strans || $angle} {
        append text [record 26 1 [binary format Su $strans]]
    }
    if {$angle} {
        append text [record 28 5 [real $angle]]
    }
    return $text[record 16 3 [binary format I2 [list $x $y]]][record 17 0]
}

proc test_area::structure {name elements} {
    set time [binary format S12 {2024 1 1 0 0 0 2024 1 1 0 0 0}]
    return [record 5 2 $time][record 6 6 [name $name]]$elements[record 7 0]
}

# A top with a 3 by 1 um rectangle and a 1 by 2 um child placed at (5, 0) um.
proc test_area::library {{angle 0} {strans 0} {units 1} {extra {}}} {
    set text [record 0 2 [binary format S 600]][record 1 2 [binary format S12 {2024 1 1 0 0 0 2024 1 1 0 0 0}]]
    append text [record 2 6 [name test]]
    if {$units} {
        append text [record 3 5 [real 1e-3][real 1e-9]]
    }
    append text [structure child [rectangle 0 0 1000 2000]]
    append text [structure top [rectangle 0 0 3000 1000][reference child 5000 0 $angle $strans]]
    append text $extra
    return $text[record 4 0]
}

proc test_area::write {data} {
    variable count
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $base area_test_[pid]_[incr count].gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc test_area::bbox {data} {
    set path [write $data]
    set status [catch {area::gds_bbox $path} result options]
    file delete $path
    return -options $options $result
}

proc test_area::expect_box {actual expected} {
    foreach value $actual target $expected {
        expect_close $value $target 1e-9
    }
}

# GDS

test area_gds_real_known {
    expect_close [area::gds_real [binary format cu8 {0x41 0x10 0 0 0 0 0 0}]] 1.0 1e-15
    expect_close [area::gds_real [binary format cu8 {0x41 0x20 0 0 0 0 0 0}]] 2.0 1e-15
    expect_close [area::gds_real [binary format cu8 {0xc1 0x10 0 0 0 0 0 0}]] -1.0 1e-15
    expect_close [area::gds_real [test_area::real 1e-9]] 1e-9 1e-24
    expect_close [area::gds_real [test_area::real 90.0]] 90.0 1e-12
}

test area_gds_bbox_placed_child {
    test_area::expect_box [test_area::bbox [test_area::library]] {0 0 6 2}
}

test area_gds_bbox_turned_and_mirrored_child {
    # turned a quarter anticlockwise, the child lies from x = 3 to 5 um
    test_area::expect_box [test_area::bbox [test_area::library 90]] {0 0 5 1}
    test_area::expect_box [test_area::bbox [test_area::library 270]] {0 -1 7 1}
    # mirrored about x, it reaches 2 um below the origin
    test_area::expect_box [test_area::bbox [test_area::library 0 0x8000]] {0 -2 6 1}
}

test area_gds_bbox_bad_files {
    set whole [test_area::library]
    expect_error {test_area::bbox [string range $whole 0 end-40]} {*cut or garbled*}
    expect_error {test_area::bbox [test_area::library 0 0 0]} {*no UNITS*}
    expect_error {test_area::bbox [test_area::library 45]} {*45*degrees*}
    expect_error {test_area::bbox [test_area::library 0 0 1 [test_area::structure spare [test_area::rectangle 0 0 1 1]]]} \
        {*2 top structures*}
    expect_error {area::gds_bbox [file join $::cases no_such.gds]} {*no layout*}
}

# MAGIC

test area_mag_bbox_known {
    # metal from (0, -40) to (1000, 400), the turned child to (1500, 200),
    # in units of 0.005 um; the checkpaint halo is left out
    test_area::expect_box [area::mag_bbox [file join $::cases area_cell.mag]] {0 -0.2 7.5 2.0}
}

test area_mag_bbox_bad_files {
    expect_error {area::mag_bbox [file join $::cases area_cell_garbled.mag]} {*four integers*}
    expect_error {area::mag_bbox [file join $::cases square.txt]} {*not a Magic layout*}
    expect_error {area::mag_bbox [file join $::cases no_such.mag]} {*no layout*}
}

# DEVICES

namespace eval test_area {
    variable strip {ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'}
}

test area_device_areas_known {
    set strip $::test_area::strip
    set text [join [list \
        ".subckt cell a b vdd vss" \
        "XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 $strip" \
        "+ pd='2' mult=3 m=3" \
        "XM2 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.15 W=1 nf=1 $strip mult=1 m=1" \
        "XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=5 MF=2 m=2" \
        "XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1" \
        "XR2 a b vss sky130_fd_pr__res_xhigh_po_0p69 L=10 mult=1 m=1" \
        "XQ1 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1" \
        "CW_a a vss 1f m=1" \
        ".ends"] \n]
    set result [area::device_areas cell $text 15.0]
    # 3 x 1 x (2 x 0.5 + 3 x 0.29) and 1 x (0.15 + 2 x 0.29)
    expect_close [dict get $result mos] [expr {5.61 + 0.73}] 1e-9
    # 2 x 50, 0.35 x 20, 0.69 x 10 and the pnp's 15
    expect_close [dict get $result passive] 128.9 1e-9
    expect_equal [dict get $result devices] 6
}

test area_device_areas_bad_netlists {
    set strip $::test_area::strip
    expect_error {area::device_areas cell "XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.5 nf=1 $strip m=1" 15} {*without W*}
    expect_error {area::device_areas cell "XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.5 W=x nf=1 $strip m=1" 15} {*not a positive number*}
    expect_error {area::device_areas cell "XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1" 15} {*source or drain*}
    expect_error {area::device_areas cell "XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1" 15} {*not known*}
    expect_error {area::device_areas cell "XQ1 a b c sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1" {}} {*pnp*}
    expect_error {area::device_areas cell "x1 a b other_cell" 15} {*not a kit device*}
    expect_error {area::device_areas cell ".subckt cell a\nCW a 0 1f\n.ends" 15} {*no device*}
}

# INSTANCES

test area_leaf_counts_known {
    set line ".subckt line a vdd\nxone a vdd stage\nxtwo a vdd stage\nxb a vdd bias\n.ends"
    set core ".subckt core a vdd\nxl a vdd line\nxr a vdd receiver\nxl2 a vdd line\n.ends"
    expect_equal [lsort -stride 2 [area::leaf_counts [list $line $core] core]] {bias 2 receiver 1 stage 4}
    expect_error {area::leaf_counts [list $line] core} {*no level core*}
}

# FLOW REPORT

test area_flow_figures_known {
    set figures [area::flow_figures [file join $::cases area_flow_report.json]]
    expect_close [dict get $figures cells] 19373.6 1e-9
    expect_close [dict get $figures core] 60808.3 1e-9
    expect_close [dict get $figures die] 62983.4 1e-9
    expect_equal [area::flow_figures [file join $::cases no_such_report.json]] {}
}

test area_flow_figures_twice_or_missing {
    expect_error {area::flow_figures [file join $::cases area_flow_report_twice.json]} {*2 times*}
    expect_error {area::flow_figures [file join $::cases square.txt]} {*0 times*}
}
