namespace eval spice {
    # ngspice goes on after these, so the log is searched for them.
    variable fatal {(?mi)^\s*(error\b.*|.*fatal.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*singular matrix.*|.*could not find .*|.*unknown (subckt|model|parameter).*|.*no such vector.*|\S+\s*=\s*failed\s*$|.*measure.* failed!?)$}
}

# RUNS AT ONCE
# Sign-off runs a bench a core, and many benches run several decks side by
# side, so ngspice runs beyond the cores cost about a fifth more CPU each.
# Every run therefore takes one of as many lock files as there are cores
# (flock, polled) before it starts. The lock is the kernel's, so a killed run
# leaves no slot taken. The count is the machine's, since nproc reads
# OMP_NUM_THREADS, which sign-off sets to 1.
namespace eval spice {
    variable slot_wait {
        mkdir -p "$2" || exit 1
        while :; do
            slot=0
            while [ $slot -lt "$3" ]; do
                flock -n -E 254 "$2/slot$slot" sh -c "$1"
                status=$?
                [ $status -eq 254 ] || exit $status
                slot=$((slot + 1))
            done
            sleep 0.3
        done
    }
}

# The argument list that runs a shell command line in a slot.
proc spice::slotted {command} {
    variable slot_wait
    global env
    set count [expr {[info exists env(PHEMUL_SPICE_SLOTS)] ? $env(PHEMUL_SPICE_SLOTS) : [exec getconf _NPROCESSORS_ONLN]}]
    if {![string is integer -strict $count] || $count < 1} {
        return -code error "spice::slotted: PHEMUL_SPICE_SLOTS is not a positive count: \"$count\""
    }
    set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne {} ? $env(TMPDIR) : "/tmp"}]
    set folder [expr {[info exists env(PHEMUL_SPICE_SLOT_DIR)] ? $env(PHEMUL_SPICE_SLOT_DIR) : [file join $base phemul-spice-slots-[exec id -u]]}]
    return [list sh -c $slot_wait sh $command $folder $count]
}

# RUN ONE DECK
# The deck goes to ngspice in batch mode in its own folder; any error line or a
# non-zero exit raises an error that names the log.
proc spice::run {deck} {
    variable fatal
    set folder [file dirname [file normalize $deck]]
    set log [file rootname $deck].log
    set status [catch {
        exec -ignorestderr {*}[slotted "cd '$folder' && exec stdbuf -oL ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1"]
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
        lappend channels [open |[slotted "cd '$folder' && exec stdbuf -oL ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1"] r]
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
