source [file join $::repository bench power.tcl]

namespace eval test_power {
    variable buffer i(v.xcore.vsupply_xbuf)
    variable mux i(v.xcore.xline.vsupply_xmux)
    variable count 0
}

proc test_power::table {name} {
    return [measure::read_table [file join $::cases $name]]
}

proc test_power::folder {} {
    variable count
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base power_test_[pid]_[incr count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# AVERAGES OVER REFERENCE CYCLES
# power_cycles.txt: i(vdd) at -4 mA to 10 ns, then ramps to -2 mA by 15 ns;
# the buffer's current ramps from 0 to 3 mA over 30 ns; the mux's is 1 mA.

test power_cycle_means_known {
    set table [test_power::table power_cycles.txt]
    set means [power::cycle_means $table [list i(vdd) $test_power::buffer $test_power::mux] {0 10e-9 20e-9 30e-9} 3]
    set supply [dict get $means i(vdd)]
    expect_close [lindex [dict get $supply cycles] 0] -4.0e-3 1e-12
    expect_close [lindex [dict get $supply cycles] 1] -2.5e-3 1e-12
    expect_close [lindex [dict get $supply cycles] 2] -2.0e-3 1e-12
    expect_close [dict get $supply mean] [expr {-8.5e-3 / 3}] 1e-12
    set buffer [dict get $means $test_power::buffer]
    expect_close [lindex [dict get $buffer cycles] 0] 0.5e-3 1e-12
    expect_close [lindex [dict get $buffer cycles] 2] 2.5e-3 1e-12
    expect_close [dict get $buffer mean] 1.5e-3 1e-12
    expect_close [dict get $means $test_power::mux mean] 1.0e-3 1e-12
}

test power_cycle_means_take_the_last_cycles {
    set table [test_power::table power_cycles.txt]
    set means [power::cycle_means $table [list $test_power::buffer] {5e-9 15e-9 25e-9} 2]
    expect_close [lindex [dict get $means $test_power::buffer cycles] 0] 1.0e-3 1e-12
    expect_close [lindex [dict get $means $test_power::buffer cycles] 1] 2.0e-3 1e-12
    set means [power::cycle_means $table [list $test_power::buffer i(vdd)] {0 10e-9 20e-9 30e-9} 1]
    expect_close [dict get $means $test_power::buffer mean] 2.5e-3 1e-12
    expect_close [dict get $means i(vdd) mean] -2.0e-3 1e-12
    expect_equal [llength [dict get $means i(vdd) cycles]] 1
}

test power_cycle_means_missing_or_garbled {
    set table [test_power::table power_cycles.txt]
    expect_error {power::cycle_means [test_power::table power_cycles_no_buffer.txt] \
        [list i(vdd) $test_power::buffer] {0 10e-9 20e-9} 2} {*no column*}
    expect_error {power::cycle_means $table [list i(vdd)] {0 10e-9} 2} {*whole cycles need 3*}
    expect_error {power::cycle_means $table [list i(vdd)] {20e-9 10e-9 0} 2} {*}
    expect_error {power::cycle_means $table [list i(vdd)] {0 10e-9 40e-9} 2} {*outside*}
    expect_error {power::cycle_means $table [list i(vdd)] {0 10e-9 20e-9} 0} {*positive integer*}
    expect_error {power::cycle_means $table [list i(vdd)] {0 ten 20e-9} 1} {*}
}

# SPLIT SUPPLIES

test power_split_supplies_each_vdd_pin {
    set text [join {
        ".subckt top a b vdd vss"
        "xone a b vdd vss cell_one"
        "xtwo a b"
        "+ vdd vss cell_two"
        "xcount a local_vdd vss cell_three"
        "CWa a vss 1f"
        ".ends"
    } \n]
    lassign [power::split_supplies $text] result instances
    expect_equal $instances {xone xtwo}
    set lines [split $result \n]
    expect_equal [lindex $lines 0] ".subckt top a b vdd vss"
    expect_equal [lindex $lines 1] "vsupply_xone vdd vdd_xone 0"
    expect_equal [lindex $lines 2] "xone a b vdd_xone vss cell_one"
    expect_equal [lindex $lines 3] "vsupply_xtwo vdd vdd_xtwo 0"
    expect_equal [lindex $lines 4] "xtwo a b vdd_xtwo vss cell_two"
    expect_equal [lindex $lines 5] "xcount a local_vdd vss cell_three"
    expect_equal [llength $lines] 8
}

test power_split_supplies_none {
    expect_error {power::split_supplies ".subckt top a vss\nxone a vss cell\n.ends"} {*no instance*}
    # a cell named vdd is not a pin
    expect_error {power::split_supplies ".subckt top a vss\nxone a vss vdd\n.ends"} {*no instance*}
}

test power_current_vectors {
    expect_equal [power::current_vector xbuf] i(v.xcore.vsupply_xbuf)
    expect_equal [power::current_vector xline.xstage2] i(v.xcore.xline.vsupply_xstage2)
}

# DECK PROBES

test power_probe_deck_known {
    set folder [test_power::folder]
    set deck [file join $folder loop.spice]
    spice::write_file $deck [join {
        "title"
        ".include /a/spice/delay_line.spice"
        ".include /a/spice/mdll_core.spice"
        "save v(xcore.ref) i(vdd)"
        "run"
        "wrdata loop.txt v(xcore.ref) i(vdd)"
    } \n]\n
    power::probe_deck $deck {/a/spice/delay_line.spice /b/delay_line.spice /a/spice/mdll_core.spice /b/mdll_core.spice} \
        {i(v.xcore.vsupply_xbuf) i(v.xcore.xline.vsupply_xmux)}
    set lines [split [string trim [spice::read_file $deck]] \n]
    expect_equal [lindex $lines 1] ".include /b/delay_line.spice"
    expect_equal [lindex $lines 2] ".include /b/mdll_core.spice"
    expect_equal [lindex $lines 3] "save v(xcore.ref) i(vdd) i(v.xcore.vsupply_xbuf) i(v.xcore.xline.vsupply_xmux)"
    expect_equal [lindex $lines 5] "wrdata loop.txt v(xcore.ref) i(vdd) i(v.xcore.vsupply_xbuf) i(v.xcore.xline.vsupply_xmux)"
    file delete -force $folder
}

test power_probe_deck_missing_lines {
    set folder [test_power::folder]
    set deck [file join $folder loop.spice]
    set copies {/a/spice/mdll_core.spice /b/mdll_core.spice}
    spice::write_file $deck "title\n.include /a/spice/mdll_core.spice\nsave v(xcore.ref) i(vdd)\nrun\n"
    expect_error {power::probe_deck $deck $copies {i(v.xcore.vsupply_xbuf)}} {*0 lines for wrdata*}
    spice::write_file $deck "title\nsave v(xcore.ref) i(vdd)\nwrdata loop.txt v(xcore.ref)\n"
    expect_error {power::probe_deck $deck $copies {i(v.xcore.vsupply_xbuf)}} {*0 lines for /a/spice/mdll_core.spice*}
    spice::write_file $deck "title\n.include /a/spice/mdll_core.spice\n.include /a/spice/mdll_core.spice\nsave v(xcore.ref) x\nwrdata loop.txt x\n"
    expect_error {power::probe_deck $deck $copies {i(v.xcore.vsupply_xbuf)}} {*2 lines*}
    file delete -force $folder
}
