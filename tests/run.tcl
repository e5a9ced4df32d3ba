set repository [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $repository tests cases]

# USE IN A TEST FILE
#   source [file join $::repository tcl measure.tcl]
#   test frequency_of_square_wave {
#       expect_close [measure::frequency {0 2e-9 4e-9}] 500e6 1e-3
#       expect_error {measure::frequency {}} {measure::frequency:*}
#   }
#
# Every tests/test_*.tcl is sourced at global level, then every test body runs
# in a scope of its own. $::repository is the work tree and $::cases is
# tests/cases. The first failed expectation ends its test. expect_close takes
# an absolute tolerance. expect_error passes when BODY raises an error whose
# message matches the glob PATTERN (any message when none is given), but an
# unknown command or a wrong argument count is never taken as the expected
# error. Put helper procs in a namespace named after the file to avoid clashes.
# A test named in tests/known_misses still runs and prints as failed, but does
# not fail the exit status. Test files given as arguments are run alone.

# REGISTRY

set tests {}        ;# name -> body
set results {}      ;# name -> empty when passed, else the failure message

proc test {name body} {
    global tests results
    if {[dict exists $tests $name]} {
        dict set results "$name (again)" "test $name is defined twice"
        return
    }
    dict set tests $name $body
}

# DECK SOURCES
# Readers of the pwl sources a deck writer puts in its lines.

# The level of source V<name> at a time, from its pwl points.
proc pwl_at {lines name time} {
    foreach line $lines {
        if {[regexp "^V$name \\S+ 0 pwl\\((.*)\\)\$" $line -> points]} {
            set level 0
            foreach {t v} $points {
                if {$t <= $time} {
                    set level $v
                }
            }
            return $level
        }
    }
    error "no source V$name"
}

# wr_en, the address and the data of the register port at a time.
proc port_written {lines time} {
    set address 0
    foreach bit {2 1 0} {
        set address [expr {$address | ([pwl_at $lines wr_addr$bit $time] << $bit)}]
    }
    set data 0
    foreach bit {7 6 5 4 3 2 1 0} {
        set data [expr {$data | ([pwl_at $lines wr_data$bit $time] << $bit)}]
    }
    return [list [pwl_at $lines wr_en $time] $address $data]
}

# EXPECTATIONS

proc expect_close {actual expected tolerance} {
    foreach {what value} [list actual $actual expected $expected tolerance $tolerance] {
        if {![string is double -strict $value]} {
            error "expect_close: $what is not a number: \"$value\""
        }
    }
    if {!(abs($actual - $expected) <= $tolerance)} {
        error "got $actual, expected $expected within $tolerance"
    }
}

proc expect_equal {actual expected} {
    if {$actual ne $expected} {
        error "got \"$actual\", expected \"$expected\""
    }
}

proc expect_error {body {pattern *}} {
    set code [catch {uplevel 1 $body} message options]
    if {$code == 0} {
        error "expected an error, got \"$message\""
    }
    if {$code != 1} {
        error "expected an error, got return code $code"
    }
    set error_code [dict get $options -errorcode]
    if {[lrange $error_code 0 2] eq {TCL LOOKUP COMMAND} || [lrange $error_code 0 1] eq {TCL WRONGARGS}} {
        error "expected error was masked by a broken call: $message"
    }
    if {![string match $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
}

# KNOWN MISSES

set known_misses {}
set misses_path [file join $repository tests known_misses]
if {[catch {open $misses_path r} channel]} {
    dict set results "known_misses" "cannot read $misses_path"
} else {
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        lappend known_misses $line
    }
    close $channel
}

# LOAD

if {[llength $argv] > 0} {
    set files $argv
} else {
    set files [lsort [glob -nocomplain -directory [file join $repository tests] test_*.tcl]]
}
foreach path $files {
    set label "load [file tail $path]"
    if {[catch {uplevel #0 [list source $path]} message]} {
        dict set results $label $message
    }
}

# RUN

dict for {name body} $tests {
    if {[catch {apply [list {} $body ::]} message]} {
        dict set results $name $message
    } else {
        dict set results $name {}
    }
}

# SUMMARY

set passed 0
set failed 0
set blocking 0
dict for {name message} $results {
    if {$message eq {}} {
        incr passed
        if {$name in $known_misses} {
            puts "known miss now passes: $name"
        }
        continue
    }
    incr failed
    if {$name in $known_misses} {
        puts "FAIL (known miss) $name: $message"
    } else {
        puts "FAIL $name: $message"
        incr blocking
    }
}
foreach name $known_misses {
    if {![dict exists $results $name]} {
        puts "known miss not found: $name"
    }
}
if {$passed + $failed == 0} {
    puts "no tests found"
    incr blocking
}
puts "$passed passed, $failed failed"
exit [expr {$blocking > 0 ? 1 : 0}]
