source [file join $::repository bench mdll.tcl]

# Offsets in seconds at the codes the loop bench measures (16, 0 and 31).

test trim_code_between_middle_and_top {
    # zero 11.8/63.6 of the way from 16 to 31: 18.78, rounded to 19
    expect_equal [mdll::trim_code {16 -11.8e-12 0 -105.7e-12 31 51.8e-12}] 19
}

test trim_code_between_bottom_and_middle {
    # zero 80/100 of the way from 0 to 16: 12.8, rounded to 13
    expect_equal [mdll::trim_code {16 20e-12 0 -80e-12 31 70e-12}] 13
}

test trim_code_falling_offsets {
    # the same offsets with the sign swapped give the same codes
    expect_equal [mdll::trim_code {16 11.8e-12 0 105.7e-12 31 -51.8e-12}] 19
    expect_equal [mdll::trim_code {0 80e-12 31 -70e-12 16 -20e-12}] 13
}

test trim_code_out_of_reach_takes_nearer_end {
    expect_equal [mdll::trim_code {16 40e-12 0 10e-12 31 70e-12}] 0
    expect_equal [mdll::trim_code {16 40e-12 0 70e-12 31 10e-12}] 31
}

test trim_code_missing_or_garbled {
    expect_error {mdll::trim_code {16 -11.8e-12}} {*two codes*}
    expect_error {mdll::trim_code {}} {*two codes*}
    expect_error {mdll::trim_code {16 abc 0 -1e-12 31 1e-12}} {*not a number*}
    expect_error {mdll::trim_code {16 -1e-12 40 1e-12}} {*not a trim code*}
    expect_error {mdll::trim_code {16 -1e-12 0}} {*not a list*}
}
