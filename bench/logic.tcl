set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval logic {
    variable root $::root
}

proc logic::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq {}} {
        error "logic bench: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

# Values printed as "name = integer" in a simulation log; each name must
# appear exactly once.
proc logic::counts {text names} {
    set result {}
    foreach name $names {
        set matches [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $matches] != 2} {
            error "logic bench: [expr {[llength $matches] / 2}] lines of $name in the log, needs one"
        }
        set value [lindex $matches 1]
        if {![string is integer -strict $value] || $value < 0} {
            error "logic bench: $name is not a count: \"$value\""
        }
        dict set result $name $value
    }
    return $result
}

# One Icarus test of the logic: compile, run, and return its log.
proc logic::icarus {folder name sources} {
    variable root
    set files [list -f [file join $root rtl phemul_ctrl.f]]
    foreach source $sources {
        lappend files [file join $root $source]
    }
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$root' && iverilog -g2012 -o '$image' [join $files { }] > '$log.compile' 2>&1"} message]} {
        error "logic bench: iverilog failed on $name ($message); see $log.compile"
    }
    set status [catch {exec -ignorestderr sh -c "vvp -n '$image' > '$log' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "logic bench: $name failed ($message); see $log"
    }
    return $text
}

# RESET TEST AND UNIT BENCH
# The reset test counts output bits that are unknown with enable low and in
# the 20 cycles after it rises. The unit bench is the logic's own
# self-checking bench around a crude environment written in SystemVerilog;
# its failures are printed under their own name, apart from the bench that
# closes the loop around the model.
proc logic::main {} {
    set folder [setting DIR]
    file mkdir $folder
    set reset [counts [icarus $folder reset_test {tests/logic/reset_test.sv}] {reset_unknown release_unknown}]
    puts "reset_unknown = [expr {[dict get $reset reset_unknown] + [dict get $reset release_unknown]}]"
    puts "reset_unknown_in_reset = [dict get $reset reset_unknown]"
    puts "reset_unknown_after_release = [dict get $reset release_unknown]"

    set unit [counts [icarus $folder unit_test {tests/logic/mdll_env.sv tests/logic/unit_test.sv}] {failures checks}]
    puts "unit_failures = [dict get $unit failures]"
    puts "unit_checks = [dict get $unit checks]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr $message
        exit 1
    }
}
