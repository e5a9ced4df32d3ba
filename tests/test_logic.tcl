source [file join $::repository bench logic.tcl]

test logic_counts_known_log {
    set text "VCD info\nreset_unknown = 3\nrelease_unknown = 0\n"
    expect_equal [logic::counts $text {reset_unknown release_unknown}] {reset_unknown 3 release_unknown 0}
    expect_equal [logic::counts $text {release_unknown reset_unknown}] {release_unknown 0 reset_unknown 3}
}

test logic_counts_missing_twice_or_garbled {
    expect_error {logic::counts "reset_unknown = 0\n" {release_unknown}} {*0 lines of release_unknown*}
    expect_error {logic::counts "failures = 0\nfailures = 1\n" {failures}} {*2 lines of failures*}
    expect_error {logic::counts "failures = x\n" {failures}} {*not a count*}
    expect_error {logic::counts "failures = -1\n" {failures}} {*not a count*}
    expect_error {logic::counts "" {failures}} {*0 lines*}
}
