source [file join $::repository tcl rtl.tcl]

test rtl_parameter_known_values {
    set path [file join $::cases rtl_parameters.sv]
    expect_equal [rtl::parameter PASS_COUNT $path] 71
    expect_equal [rtl::parameter BAND0_COUNT $path] 64
    expect_equal [rtl::parameter WIDTH $path] 9
}

test rtl_parameter_of_the_logic {
    set pass [rtl::parameter PASS_COUNT]
    expect_equal [expr {$pass >= 64 && $pass <= 80}] 1
}

test rtl_parameter_missing_or_garbled {
    set path [file join $::cases rtl_parameters.sv]
    expect_error {rtl::parameter NO_SUCH $path} {*0 parameters named NO_SUCH*}
    expect_error {rtl::parameter BROKEN $path} {*not an integer*}
    expect_error {rtl::parameter PASS_COUNT [file join $::cases no_such.sv]} {*no file*}
}
