namespace eval rtl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Default of an integer parameter of the logic's top module, so that the
# benches use the thresholds that the logic uses.
proc rtl::parameter {name {path {}}} {
    variable root
    if {$path eq {}} {
        set path [file join $root rtl phemul_ctrl.sv]
    }
    if {![file isfile $path]} {
        error "rtl::parameter: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set matches [regexp -all -inline -line "^\\s*parameter\\s+(?:int\\s+)?$name\\s*=\\s*(\[^,\\s)/\]+)" $text]
    if {[llength $matches] != 2} {
        error "rtl::parameter: [expr {[llength $matches] / 2}] parameters named $name in $path, needs one"
    }
    set value [lindex $matches 1]
    if {![string is integer -strict $value]} {
        error "rtl::parameter: $name in $path is not an integer: \"$value\""
    }
    return $value
}
