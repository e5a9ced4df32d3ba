namespace eval spice {
    # ngspice goes on after these, so the log is searched for them.
    variable fatal {(?mi)^\s*(error\b.*|.*fatal.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*singular matrix.*|.*could not find .*|.*unknown (subckt|model|parameter).*|.*no such vector.*|\S+\s*=\s*failed\s*$|.*measure.* failed!?)$}
}

# PRIORITY
# Sign-off runs a bench a core, and several benches run decks side by side,
# so the machine holds more runs than cores. Runs are niced, and a bench that
# sets first (the closed loop, the longest of sign-off, which starts late in
# its order) runs at normal priority, so that its runs keep their cores.
namespace eval spice {
    variable first 0
}

# The argument list that runs a shell command line at the bench's priority.
proc spice::shell_line {command} {
    variable first
    if {$first} {
        return [list sh -c $command]
    }
    return [list nice -n 10 sh -c $command]
}

# RUN ONE DECK
# The deck goes to ngspice in batch mode in its own folder; any error line or a
# non-zero exit raises an error that names the log.
proc spice::run {deck} {
    variable fatal
    set folder [file dirname [file normalize $deck]]
    set log [file rootname $deck].log
    set status [catch {
        exec -ignorestderr {*}[shell_line "cd '$folder' && exec stdbuf -oL ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1"]
    } message]
    set text [read_file $log]
    if {$status} {
        return -code error "ngspice failed on $deck ($message); see $log"
    }
    if {[regexp $fatal $text line]} {
        return -code error "ngspice reported \"[string trim $line]\" on $deck; see $log"
    }
    return $text
}

# RUN DECKS SIDE BY SIDE
# Each deck runs in its own folder as in spice::run, all at once. Returns the
# logs in the order of the decks; the first failure raises its error after
# every run has ended.
proc spice::run_all {decks} {
    variable fatal
    set channels {}
    foreach deck $decks {
        set folder [file dirname [file normalize $deck]]
        set log [file rootname $deck].log
        lappend channels [open |[shell_line "cd '$folder' && exec stdbuf -oL ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1"] r]
    }
    set texts {}
    set errors {}
    foreach deck $decks channel $channels {
        read $channel
        set log [file rootname $deck].log
        if {[catch {close $channel} message]} {
            lappend errors "ngspice failed on $deck ($message); see $log"
            lappend texts {}
            continue
        }
        set text [read_file $log]
        if {[regexp $fatal $text line]} {
            lappend errors "ngspice reported \"[string trim $line]\" on $deck; see $log"
        }
        lappend texts $text
    }
    if {[llength $errors]} {
        return -code error [lindex $errors 0]
    }
    return $texts
}

proc spice::read_file {path} {
    if {![file isfile $path]} {
        return -code error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The lines of a netlist with each continuation line (+) joined to the line
# before it.
proc spice::joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# VALUES PRINTED BY MEAS OR ECHO
# Every name asked for must appear once as "name = number".
proc spice::values {text names} {
    set found {}
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*[string tolower $name]\\s*=\\s*(\\S+)" [string tolower $text]]
        if {[llength $matches] == 0} {
            return -code error "no value of $name in the log"
        }
        set value [lindex $matches end]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            return -code error "$name is not a finite number: $value"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}
