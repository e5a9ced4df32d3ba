set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]

namespace eval main {
    variable root $::root
    variable cells {refrx injmux dstage dlbias pfd cpump lpf bias clkbuf etspc_counter counter_switch}
    variable ratio 8
    variable lock_limit_ps 20.0
}

# The typical corner of the kit, as the sign-off runs include it.
proc main::header {pdk} {
    set combined [file join $pdk sky130A libs.tech combined]
    set lines {"* typical corner, 1.8 V, 27 C" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0"
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"}
    foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
        models_bjt models_diodes models_resistors models_capacitors} {
        lappend lines ".include [file join $combined continuous $name.spice]"
    }
    lappend lines ".include [file join $combined corners tt.spice]" \
        ".include [file join $combined corners tt specialized_cells.spice]" \
        ".include [file join $combined rescap res_typical__cap_typical.spice]" \
        ".option seed=1 method=trap" ".temp 27" ".param vdd=1.8"
    foreach line $lines {
        if {[regexp {^\.include (\S+)} $line -> path] && ![file isfile $path]} {
            error "main: no kit file $path"
        }
    }
    return [join $lines \n]\n
}

proc main::run {} {
    variable root
    variable cells
    variable ratio
    variable lock_limit_ps
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set folder [file join $root build main]
    file delete -force $folder
    file mkdir $folder

    set netlist {}
    foreach cell $cells {
        append netlist [spice::read_file [file join $root build xschem $cell.spice]]
    }
    spice::write_file [file join $folder header.spice] [header $pdk]

    # The kit's models need ngspice's HSPICE compatibility, and every run
    # takes one thread.
    spice::write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set ::env(SPICE_USERINIT_DIR) $folder
    spice::write_file [file join $folder cells.spice] $netlist
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_CORNER tt \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice]]

    puts "main: whole transistor loop at tt, 1.8 V, 27 C, N = $ratio, schematic netlists of every cell, the counter included (sign-off runs its extracted layout), in $folder"
    set started [clock seconds]
    set channel [open |[list [info nameofexecutable] [file join $root bench mdll.tcl] -n $ratio -compare 2>@stderr] r]
    set text [read $channel]
    if {[catch {close $channel} message]} {
        puts stderr $text
        error "main: the loop bench failed ($message)"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {band trim lock_error_ps clk_mhz power_mw start_error_ps dj_pp_ps logic_lock lock_compares} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "main: the loop bench printed no $name"
        }
    }
    if {![dict exists $figures agreement_pct] || ![string is double -strict [dict get $figures agreement_pct]]} {
        error "main: the loop bench printed no agreement_pct for its model"
    }
    # locked: the phase error within the limit and lock asserted by the logic
    set locked [expr {[dict get $figures lock_error_ps] <= $lock_limit_ps && [dict get $figures logic_lock] == 1}]
    puts [format "main: N = %d, band %d, trim %d, lock error %.2f ps (limit %.0f), lock asserted by the logic after %d compares, output %.2f MHz, DJ %.1f ps pp, power %.3f mW, model agreement %.1f%%, %s in %d s (counter from its schematic)" \
        $ratio [dict get $figures band] [dict get $figures trim] [dict get $figures lock_error_ps] $lock_limit_ps \
        [dict get $figures lock_compares] [dict get $figures clk_mhz] [dict get $figures dj_pp_ps] [dict get $figures power_mw] \
        [dict get $figures agreement_pct] [expr {$locked ? "locked" : "NOT LOCKED"}] [expr {[clock seconds] - $started}]]
    return $locked
}

if {[catch main::run locked]} {
    puts stderr $locked
    exit 1
}
exit [expr {$locked ? 0 : 1}]
