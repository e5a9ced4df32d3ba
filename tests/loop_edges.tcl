namespace eval loop_edges {}

# One reference cycle a 10 ns, gate 0.3 ns ahead of the earlier of the two
# compared edges, and eight fb rises 1.25 ns apart starting at the reference
# edge plus its error. The mux output follows fb and the reference by the
# same 50 ps, so the error at the mux equals the error at the PFD, and the
# output clock follows fb by 100 ps.
proc loop_edges::waveform {errors} {
    set gates {}
    set refs {}
    set fbs {}
    set muxes {}
    set index 0
    foreach error $errors {
        set ref [expr {5e-9 + $index * 10e-9}]
        lappend gates [expr {$ref + min($error, 0) - 0.3e-9}]
        lappend refs $ref
        lappend muxes [expr {$ref + 50e-12}]
        for {set j 0} {$j < 8} {incr j} {
            set fb [expr {$ref + $error + $j * 1.25e-9}]
            lappend fbs $fb
            if {$j > 0} {
                lappend muxes [expr {$fb + 50e-12}]
            }
        }
        incr index
    }
    set clks [lmap fb $fbs {expr {$fb + 100e-12}}]
    return [dict create gate $gates ref $refs fb $fbs mux [lsort -real $muxes] clk $clks]
}
