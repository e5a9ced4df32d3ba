set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model loop.tcl]
source [file join $root bench offset.tcl]
source [file join $root bench loopgain.tcl]
source [file join $root tcl rtl.tcl]
source [file join $root tcl fit.tcl]

# The loop starts late in sign-off and is its longest bench, so its runs go
# ahead of the other benches' niced runs (tcl/spice.tcl, priority).
set spice::first 1

namespace eval mdll {
    variable root $::root
    variable tref 10e-9
    variable fast 220e-12                ;# preset: N ring periods this much short of the reference
    variable search_cycles 64
    variable pass_count [rtl::parameter PASS_COUNT]
    variable band0_count [rtl::parameter BAND0_COUNT]
    variable voltages {0.6 0.9}          ;# window runs below vpre; the search's own run gives vpre
    variable trim_codes {0 31}
    variable trim_centre -60e-12         ;# programmed skew at the middle of the trim's zeros
    variable trim_steps {0 90 -90 180 -180 270 -270 -360 -450 -540}    ;# ps around the centre; code 0 lies far early at ss
    variable early_steps {-10 -20 -30 -40 -50 -60 -70 -80 -100 -110 -120 -130 -140 -150}    ;# where early clears, 80 to 180 ps before the centre over corners
    variable cycles 40                   ;# reference cycles of the closed loop after start (G is about 0.13 at ss)
    variable ring_steps 50               ;# time steps a ring cycle while measuring frequency
    variable loop_steps 200              ;# and in the closed loop
    variable ratios {8 5}                ;# at tt
    variable other_ratios {8}            ;# at every other corner
    variable tbegin 21.5e-9              ;# start, as the loop deck launches it
    variable model_step 5e-12            ;# largest time step of the model's run
    variable model_levels {0.6 0.8 1.0 1.2}    ;# the model's curve points
    variable powerup_corners {tt}        ;# with N = 8
    variable powerup_ramp 200e-9         ;# supply ramp from zero
    variable powerup_settle 20e-9        ;# enable follows the ramp's end by at least this
    variable powerup_steps 50            ;# time steps a ring cycle in the power-up case
    variable powerup_cycles 80           ;# reference cycles after enable that bound the run
}

proc mdll::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq {}} {
        error "loop bench: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

proc mdll::setup {} {
    return [dict create header [setting HEADER] netlist [setting NETLIST]]
}

# CODES

proc mdll::code_params {names code} {
    set result {}
    set bit [llength $names]
    foreach name $names {
        incr bit -1
        dict set result $name [expr {($code >> $bit) & 1}]
    }
    return $result
}

proc mdll::ratio_params {n} {
    return [code_params {nsel1 nsel0} [expr {$n - 5}]]
}

proc mdll::band_params {band} {
    return [code_params {band2 band1 band0} $band]
}

proc mdll::trim_params {code} {
    return [code_params {trim4 trim3 trim2 trim1 trim0} $code]
}

# RING AT THIS CORNER
# The ring runs free in the whole core (start low), so it carries every load
# it has in the loop.

proc mdll::periods {folder n band voltages {preset 0}} {
    variable tref
    variable ring_steps
    set step [expr {$tref / $n / $ring_steps}]
    set params [dict merge [ratio_params $n] [band_params $band] \
        [list vdd [setting VDD] use_preset $preset tstep $step]]
    return [loop::ring_periods $folder {} $params $voltages [setup]]
}

# The logic's band search: a binary search for the slowest band that runs
# fast enough at vpre, where fast enough is the logic's pass count of
# terminal counts in 64 reference cycles, and band 0 is accepted from its own
# count. Returns the band, and the ring period and vctrl of its run at vpre.
proc mdll::band_search {folder n} {
    variable tref
    variable search_cycles
    variable pass_count
    variable band0_count
    set band 0
    set found {}
    foreach bit {4 2 1} {
        set trial [expr {$band | $bit}]
        set run [file join $folder search$trial]
        set period [lindex [periods $run $n $trial {1.2} 1] 0]
        if {$search_cycles * $tref / ($n * $period) >= $pass_count} {
            set band $trial
            set found [list $period [preset_level $run]]
        }
    }
    if {$found eq {}} {
        set run [file join $folder search0]
        set period [lindex [periods $run $n 0 {1.2} 1] 0]
        if {$search_cycles * $tref / ($n * $period) < $band0_count} {
            error "loop bench: no band runs fast enough at vpre for N = $n (band 0: N*T = [format %.4g [expr {$n * $period}]] s)"
        }
        set found [list $period [preset_level $run]]
    }
    return [list $band {*}$found]
}

# vctrl at the end of a ring run held at vpre, which is vpre itself.
proc mdll::preset_level {folder} {
    set table [measure::read_table [file join $folder ring00 loop.txt]]
    return [lindex [measure::column $table v(vctrl)] end]
}

# vctrl at the preset point (fast) and at lock, from the periods across the
# window of the chosen band and its period at vpre, the window's top, which
# the band search has already run. The control voltages and periods follow.
# Where the band at vpre runs less than fast ahead of the reference, the run
# starts at vpre, the logic's own preset.
proc mdll::preset {folder n band vpre_period vpre} {
    variable voltages
    variable tref
    variable fast
    if {!($vpre > [lindex $voltages end])} {
        error "loop bench: vpre [format %.4f $vpre] V is not above the window runs ($voltages V)"
    }
    set levels [list {*}$voltages $vpre]
    set periods [list {*}[periods [file join $folder window] $n $band $voltages] $vpre_period]
    if {$n * $vpre_period > $tref - $fast} {
        set vstart $vpre
    } else {
        set vstart [loop::preset_voltage $levels $periods $n $tref $fast]
    }
    return [list $vstart [loop::preset_voltage $levels $periods $n $tref 0] $levels $periods]
}

# TRIM
# The code whose static offset, measured by the offset bench at the lock
# voltage, lies nearest zero: linear between the measured codes, rounded.
# The loop run takes the offsets of the charge zeros from the skew at which
# early clears, which gives the code that the logic's trim converges to: the
# one whose charge zero at the PFD pins lies where early changes.

proc mdll::trim_code {offsets} {
    if {[catch {dict size $offsets}]} {
        error "mdll::trim_code: offsets are not a list of codes and offsets: \"$offsets\""
    }
    dict for {code offset} $offsets {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "mdll::trim_code: code \"$code\" is not a trim code from 0 to 31"
        }
        dict set offsets $code [measure::to_double mdll::trim_code "offset at code $code" $offset]
    }
    set codes [lsort -integer [dict keys $offsets]]
    set values [lmap code $codes {dict get $offsets $code}]
    if {[llength $codes] < 2} {
        error "mdll::trim_code: needs offsets at two codes or more"
    }
    set chosen {}
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        set a [dict get $offsets $low]
        set b [dict get $offsets $high]
        if {$a == 0} {
            set chosen $low
            break
        }
        if {($a < 0) != ($b < 0) || $b == 0} {
            set chosen [expr {$low + ($high - $low) * $a / ($a - $b)}]
            break
        }
    }
    if {$chosen eq {}} {
        # out of reach: the end code with the smaller offset
        set chosen [expr {abs([lindex $values 0]) < abs([lindex $values end]) ? [lindex $codes 0] : [lindex $codes end]}]
    }
    return [expr {max(0, min(31, int(round($chosen))))}]
}

# Offsets of the trim codes at the lock voltage, around a fixed centre: a
# window sweep to find the centre would cost more than the closed loop. The compares are the offset bench's, and
# each code's charge slopes (its UP and DN currents) and zero at the PFD pins
# are kept for the model. Returns {offsets zeros slopes pulse early mux},
# offsets being at the mux output, early the skew at the PFD pins where early
# clears, and mux the deck's mux path skew.
proc mdll::offsets_at {vlock} {
    variable trim_codes
    variable trim_centre
    variable trim_steps
    variable early_steps
    set run [bench::offset_run [format %.4f $vlock] $trim_codes $trim_centre $trim_steps $early_steps]
    set result [dict create pulse [dict get $run pulse] early [dict get $run early] mux [dict get $run mux]]
    foreach code $trim_codes {
        set zero [dict get $run zeros $code]
        dict set result zeros $code $zero
        dict set result offsets $code [expr {$zero + [dict get $run mux]}]
        dict set result slopes $code [fit::charge_slopes {*}[dict get $run points $code]]
    }
    return $result
}

# MODEL OF THE SAME RUN
# The model core with the transistor run's codes, vctrl start and sequence,
# its parameters fitted from this bench's own runs: the chosen band's curve
# shaped by the window and search runs and scaled through the loop run's own
# ring before start and once settled, the pump's currents and the offset
# from the offset runs at the two trim codes, the loop capacitance from a
# short AC run, and the ring's wake-up from the loop run's align step.

# The model's parameters. levels and periods: the ring at the window runs and
# at vpre, which give the curve's shape. anchors: {level period} pairs where
# the loop run's own ring was measured, through which the curve is scaled.
# offsets: the result of offsets_at, at two codes or more, whose ends give
# the pump's slopes, with its early and mux for the early point. skew: the
# model's own mux skew (fb path less ref path), in seconds.
proc mdll::model_parameters {band trim levels periods anchors offsets capacitance vpre vstart skew} {
    variable model_levels
    set parameters {}
    foreach k {0 1 2 3} value [anchored_curve $levels $periods $anchors $model_levels] {
        dict set parameters phemul_f${band}_$k [format %.6e $value]
    }

    set codes [lsort -integer [dict keys [dict get $offsets slopes]]]
    if {[llength $codes] < 2} {
        error "loop bench: the model's pump needs offsets at two codes, got $codes"
    }
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set up [expr {([dict get $offsets slopes $low up] + [dict get $offsets slopes $high up]) / 2.0}]
    set dn_low [dict get $offsets slopes $low down]
    set dn_high [dict get $offsets slopes $high down]
    set slope [expr {($dn_high - $dn_low) / double($high - $low)}]
    set dn16 [expr {$dn_low + $slope * (16 - $low)}]
    set overlap [dict get $offsets pulse]

    # static offset
    # The model's mux skew differs from the transistors' by some 30 ps, so its
    # PFD zero is placed for the measured offset at the mux output, where the
    # errors are compared, on the polynomial in the code through the measured
    # codes.
    set trim [measure::to_double mdll::model_parameters trim $trim]
    set skew [measure::to_double mdll::model_parameters skew $skew]
    set measured [lmap code $codes {measure::to_double mdll::model_parameters "offset at code $code" [dict get $offsets offsets $code]}]
    set at_mux [lindex [fit::through $codes $measured [list $trim]] 0]
    set zero [expr {$at_mux - $skew}]
    set offset [fit::offset $zero $overlap $up [expr {$dn_low + $slope * ($trim - $low)}]]

    # early point, placed at the mux output in the same way
    foreach name {early mux} {
        if {![dict exists $offsets $name]} {
            error "loop bench: the model's early point needs the offset run's $name"
        }
    }
    set early [fit::early_offset [dict get $offsets early] [dict get $offsets mux] $skew]

    dict set parameters phemul_pump_up [format %.5e $up]
    dict set parameters phemul_pump_dn16 [format %.5e $dn16]
    dict set parameters phemul_pump_trim_step [format %.5e [expr {$slope / $dn16}]]
    dict set parameters phemul_pfd_overlap [format %.5e $overlap]
    dict set parameters phemul_offset [format %.5e $offset]
    dict set parameters phemul_early_offset [format %.5e $early]
    dict set parameters phemul_loop_capacitor [format %.5e $capacitance]
    dict set parameters phemul_vpre [format %.5f $vpre]
    dict set parameters phemul_vctrl_start [format %.5f $vstart]
    dict set parameters phemul_supply_nominal [setting VDD]
    return $parameters
}

# Ring frequencies at targets: the polynomial through the window runs' points
# for the shape, scaled by a ratio that is a line through the anchors, or the
# mean ratio when the anchors lie within 10 mV. The window runs take four
# times the loop run's time step, which makes their ring a few tenths of a
# percent slow.
proc mdll::anchored_curve {levels periods anchors targets} {
    set levels [measure::numbers mdll::anchored_curve levels $levels]
    set periods [measure::numbers mdll::anchored_curve periods $periods]
    measure::same_length mdll::anchored_curve levels $levels periods $periods
    foreach period $periods {
        if {!($period > 0)} {
            error "mdll::anchored_curve: period $period is not positive"
        }
    }
    if {[catch {llength $anchors} count] || $count < 1 || $count > 2} {
        error "mdll::anchored_curve: needs one or two anchors, got \"$anchors\""
    }
    set points [lsort -real -index 0 [lmap level $levels period $periods {list $level [expr {1.0 / $period}]}]]
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]

    set places {}
    set ratios {}
    foreach anchor $anchors {
        if {[llength $anchor] != 2} {
            error "mdll::anchored_curve: anchor \"$anchor\" is not a level and a period"
        }
        lassign [measure::numbers mdll::anchored_curve anchor $anchor] level period
        if {!($period > 0)} {
            error "mdll::anchored_curve: anchor period $period is not positive"
        }
        lappend places $level
        lappend ratios [expr {1.0 / $period / [fit::through $xs $ys [list $level]]}]
    }
    if {[llength $places] == 1 || abs([lindex $places 1] - [lindex $places 0]) < 0.01} {
        set scales [lrepeat [llength $targets] [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]]
    } else {
        set scales [fit::through $places $ratios $targets]
    }
    return [lmap value [fit::through $xs $ys $targets] scale $scales {expr {$value * $scale}}]
}

# Ring period of the loop run before start, after the ring has settled: the
# ring at vstart on the loop's own loads and time step.
proc mdll::free_period {path settle_ns} {
    variable tbegin
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set rises {}
    foreach rise [measure::crossings $times [measure::column $table v(xcore.fb)] [expr {[setting VDD] / 2.0}] rise] {
        # a picosecond of slack, since the settle time comes back in ns and
        # is often a rise itself
        if {$rise >= $settle_ns * 1e-9 - 1e-12 && $rise < $tbegin} {
            lappend rises $rise
        }
    }
    if {[llength $rises] < 4} {
        error "loop bench: [llength $rises] settled ring rises before start, needs 4"
    }
    return [expr {1.0 / [measure::frequency $rises]}]
}

# Ring over the last ten reference cycles of the loop run: the mean vctrl
# and the median fb period, which leaves out the one period a cycle that
# holds the injected edge.
proc mdll::settled_ring {path} {
    variable tref
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set stop [lindex $times end]
    set start [expr {$stop - 10 * $tref}]
    if {$start < [lindex $times 0]} {
        error "loop bench: the loop run is shorter than ten reference cycles"
    }
    set rises {}
    foreach rise [measure::crossings $times [measure::column $table v(xcore.fb)] [expr {[setting VDD] / 2.0}] rise] {
        if {$rise >= $start} {
            lappend rises $rise
        }
    }
    if {[llength $rises] < 21} {
        error "loop bench: [llength $rises] ring rises in the last ten reference cycles, needs 21"
    }
    set lengths [lsort -real [measure::periods $rises]]
    set middle [lindex $lengths [expr {[llength $lengths] / 2}]]
    return [list [measure::mean_between $times [measure::column $table v(vctrl)] $start $stop] $middle]
}

# WAKE-UP AFTER THE ALIGN WAIT
# The ring waits at the mux for the injected edge of the align step, before
# the pump is enabled, and runs fast for some periods once released. This is
# a block measurement of the ring, taken before any compared cycle.

# Rises through half the supply of a loop or model table, from a dict of
# names and columns.
proc mdll::table_rises {path columns} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set level [expr {[setting VDD] / 2.0}]
    set result {}
    dict for {name column} $columns {
        dict set result $name [measure::crossings $times [measure::column $table $column] $level rise]
    }
    return $result
}

# The align wait and the shortfall of each segment after it up to the first
# compare after pump_en, from the rises of fb, mux, ref, gate and pump_en.
# The first segment runs from the released mux edge to fb and is measured
# against the free ring's mux to fb delay, the others are whole fb periods
# against the free period, both from the ring before start. The wait runs
# from the last fb rise before the injected ref rise to that rise, and every
# segment is given as {start end shortfall} from the injected ref rise.
proc mdll::wake_shortfalls {edges settle} {
    variable tbegin
    foreach name {fb mux ref gate pump} {
        if {![dict exists $edges $name]} {
            error "mdll::wake_shortfalls: no $name rises"
        }
        set $name [measure::numbers mdll::wake_shortfalls "$name rises" [dict get $edges $name]]
    }
    set settle [measure::to_double mdll::wake_shortfalls settle $settle]
    if {[llength $pump] != 1} {
        error "mdll::wake_shortfalls: pump_en rises [llength $pump] times, expected once"
    }
    set on [lindex $pump 0]

    # free ring
    set free {}
    set delays {}
    foreach rise $fb {
        if {$rise < $settle - 1e-12 || $rise >= $tbegin} continue
        lappend free $rise
        set index [lsearch -sorted -real -bisect $mux $rise]
        if {$index >= 0 && [lindex $mux $index] >= $settle} {
            lappend delays [expr {$rise - [lindex $mux $index]}]
        }
    }
    if {[llength $free] < 4 || [llength $delays] < 3} {
        error "mdll::wake_shortfalls: [llength $free] settled ring rises before start, needs 4"
    }
    set period [expr {1.0 / [measure::frequency $free]}]
    set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]

    # align wait
    set aligning {}
    foreach rise $gate {
        if {$rise > $tbegin && $rise < $on} {
            lappend aligning $rise
        }
    }
    if {[llength $aligning] == 0} {
        error "mdll::wake_shortfalls: no gate opens between start and pump_en"
    }
    set release [measure::first_between $ref [lindex $aligning end] $on]
    set compare [measure::first_between $gate $on {}]
    if {$release eq {} || $compare eq {}} {
        error "mdll::wake_shortfalls: no injected ref rise before pump_en, or no compare after it"
    }
    set index [lsearch -sorted -real -bisect $fb $release]
    if {$index < 0} {
        error "mdll::wake_shortfalls: no fb rise before the injected ref rise"
    }
    set wait [expr {$release - [lindex $fb $index]}]

    # segments
    set start [measure::first_between $mux $release $compare]
    set rises {}
    foreach rise $fb {
        if {$rise > $release && $rise < $compare} {
            lappend rises $rise
        }
    }
    if {$start eq {} || [llength $rises] < 3 || $start > [lindex $rises 0]} {
        error "mdll::wake_shortfalls: [llength $rises] fb rises between the align wait and the first compare, needs 3"
    }
    set segments [list [list [expr {$start - $release}] [expr {[lindex $rises 0] - $release}] \
        [expr {$delay - ([lindex $rises 0] - $start)}]]]
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        lappend segments [list [expr {$earlier - $release}] [expr {$later - $release}] \
            [expr {$period - ($later - $earlier)}]]
    }
    return [dict create wait $wait segments $segments]
}

# The ring's wake-up parameters from the shortfalls after the align wait.
# Once released, r decays as r0 exp(-t / run_time), and a segment from a to
# b is short by gain r0 run_time (exp(-a / run_time) - exp(-b / run_time)).
# The run time is a least-squares search, with the amplitude fitted linearly
# at each trial. One wait cannot tell the gain from the rest time, which only
# sets r0, so we take the rest time equal to the wait (r0 = 1 - 1/e).
proc mdll::wake_fit {wait segments} {
    set wait [measure::to_double mdll::wake_fit wait $wait]
    if {!($wait > 0)} {
        error "mdll::wake_fit: wait $wait is not positive"
    }
    if {[catch {llength $segments} count] || $count < 3} {
        error "mdll::wake_fit: needs three segments or more"
    }
    set starts {}
    set ends {}
    set shortfalls {}
    foreach segment $segments {
        if {[catch {llength $segment} size] || $size != 3} {
            error "mdll::wake_fit: segment \"$segment\" is not a start, an end and a shortfall"
        }
        lassign [measure::numbers mdll::wake_fit segment $segment] start end shortfall
        if {!($end > $start) || $start < 0} {
            error "mdll::wake_fit: segment from $start to $end is empty or before the release"
        }
        lappend starts $start
        lappend ends $end
        lappend shortfalls $shortfall
    }

    # coarse grid, then golden section around its best point
    set span [tcl::mathfunc::max {*}$ends]
    set low [expr {0.01 * $span}]
    set ratio 1.1
    set best {}
    for {set k 0} {$k < 100} {incr k} {
        set time [expr {$low * $ratio ** $k}]
        set residual [lindex [wake_residual $time $starts $ends $shortfalls] 1]
        if {$best eq {} || $residual < [lindex $best 1]} {
            set best [list $time $residual]
        }
    }
    set a [expr {[lindex $best 0] / $ratio}]
    set b [expr {[lindex $best 0] * $ratio}]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    for {set k 0} {$k < 60} {incr k} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[lindex [wake_residual $c $starts $ends $shortfalls] 1] < [lindex [wake_residual $d $starts $ends $shortfalls] 1]} {
            set b $d
        } else {
            set a $c
        }
    }
    set time [expr {($a + $b) / 2}]
    set amplitude [lindex [wake_residual $time $starts $ends $shortfalls] 0]
    set level [expr {1 - exp(-1)}]
    return [dict create phemul_wake_gain [format %.5f [expr {$amplitude / ($time * $level)}]] \
        phemul_wake_run_time [format %.5e $time] phemul_wake_rest_time [format %.5e $wait]]
}

# The least-squares amplitude at one run time, and its residual.
proc mdll::wake_residual {time starts ends shortfalls} {
    set shapes [lmap start $starts end $ends {expr {exp(-$start / $time) - exp(-$end / $time)}}]
    set product 0.0
    set square 0.0
    foreach shape $shapes shortfall $shortfalls {
        set product [expr {$product + $shape * $shortfall}]
        set square [expr {$square + $shape * $shape}]
    }
    set amplitude [expr {$square > 0 ? $product / $square : 0.0}]
    set residual 0.0
    foreach shape $shapes shortfall $shortfalls {
        set residual [expr {$residual + ($shortfall - $amplitude * $shape) ** 2}]
    }
    return [list $amplitude $residual]
}

proc mdll::loop_capacitance {folder vlock} {
    set vdd [setting VDD]
    set log [spice::run [loopgain_bench::capacitance_deck [file join $folder capacitance.sp] [list $vlock] $vdd]]
    return [lindex [loopgain_bench::capacitances $log [list $vlock]] 0]
}

# Runs the model core and returns loop::summarise's figures of it, with the
# rises of ref, fb, gate, mux, pump_en and clk_out as edges.
proc mdll::model_run {folder n band trim parameters} {
    variable root
    variable tref
    variable cycles
    variable model_step
    variable tbegin
    set vdd [setting VDD]
    file mkdir $folder
    set lines [list [string trimright [spice::read_file [file join $root bench model core.spice]]] "* MODEL" \
        ".include \"[file join $root model phemul.spice]\""]
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    set codes [dict merge [ratio_params $n] [band_params $band] [trim_params $trim]]
    lappend lines ".param vdd=$vdd [join [lmap {name value} $codes {string cat $name = $value}] { }]"
    set stop [expr {$tbegin + $cycles * $tref}]
    lappend lines .control "pre_osdi [file join $root build osdi phemul.osdi]" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.4g %.6e 0 %.4g" $model_step $stop $model_step] \
        "let ref = v(xcore.ref)" "let fb = v(xcore.xloop.fb)" "let gate = v(xcore.xloop.gate)" \
        "let mux = v(xcore.xloop.mux)" "let pump = v(pump_en)" "let clk = v(clk_out)" \
        "wrdata model.txt ref fb gate mux pump clk" .endc .end
    set deck [file join $folder model.spice]
    spice::write_file $deck [join $lines \n]\n
    spice::run $deck

    set table [measure::read_table [file join $folder model.txt]]
    set times [measure::column $table time]
    set edges {}
    foreach name {ref fb gate mux pump clk} {
        dict set edges $name [measure::crossings $times [measure::column $table $name] [expr {$vdd / 2.0}] rise]
    }
    set pump [dict get $edges pump]
    if {[llength $pump] != 1} {
        error "loop bench: the model's pump_en rises [llength $pump] times, expected once"
    }
    return [dict merge [loop::summarise $edges $tbegin [lindex $pump 0] [lindex $times end] $tref] \
        [dict create edges $edges]]
}

# The counter's crossings in a loop run, for the model's counter delays.
proc mdll::counter_edges {path} {
    set vdd [setting VDD]
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set edges {}
    foreach {key name share edge} {mux_fall v(xcore.mux) 0.5 fall d1_fall v(xcore.d1) 0.5 fall
            fb_rise v(xcore.fb) 0.5 rise sel_rise v(xcore.sel) 0.5 rise sel_fall v(xcore.sel) 0.5 fall
            selb_rise v(xcore.selb) 0.5 rise selb_fall v(xcore.selb) 0.5 fall gate_rise v(xcore.gate) 0.5 rise
            tc_rise v(tc) 0.5 rise sel_rise_20 v(xcore.sel) 0.2 rise sel_rise_80 v(xcore.sel) 0.8 rise} {
        dict set edges $key [measure::crossings $times [measure::column $table $name] [expr {$share * $vdd}] $edge]
    }
    return $edges
}

# The model of a loop run and its agreement with it. Returns the model's
# parameters, its figures, the agreement in percent, the fit's own figures
# (the ring's anchors, the align wait and the model's mux skew) and the
# shortfalls after the align wait in the loop run and in the model's.
proc mdll::compare {folder n band trim vstart vlock vpre levels periods measured figures} {
    set table [file join $folder loop loop.txt]
    set free [free_period $table [dict get $figures ring_settle_ns]]
    set settled [settled_ring $table]
    set anchors [list [list $vstart $free] $settled]
    set capacitance [loop_capacitance $folder [format %.4f $vlock]]
    set settle [expr {[dict get $figures ring_settle_ns] * 1e-9}]
    set wake [wake_shortfalls [table_rises $table {fb v(xcore.fb) mux v(xcore.mux) ref v(xcore.ref) \
        gate v(xcore.gate) pump v(pump_en)}] $settle]
    set ring [wake_fit [dict get $wake wait] [dict get $wake segments]]

    set counter [dict map {name value} [fit::counter_delays [counter_edges $table]] {format %.4e $value}]

    # The first run gives the model's own mux skew for the offset of the second.
    set skew 0.0
    foreach pass {1 2} {
        set parameters [dict merge [model_parameters $band $trim $levels $periods $anchors $measured \
            $capacitance $vpre $vstart $skew] $ring $counter]
        set model [model_run [file join $folder model] $n $band $trim $parameters]
        set skew [expr {([dict get $model offset_ps] - [dict get $model pfd_offset_ps]) * 1e-12}]
    }
    set model_wake [wake_shortfalls [dict get $model edges] $settle]

    set notes [dict create ring_free_ps [expr {$free * 1e12}] vctrl_settled [lindex $settled 0] \
        ring_settled_ps [expr {[lindex $settled 1] * 1e12}] align_wait_ns [expr {[dict get $wake wait] * 1e9}] \
        model_align_wait_ns [expr {[dict get $model_wake wait] * 1e9}] model_mux_skew_ps [expr {$skew * 1e12}]]
    set shortfalls [dict create wake_shortfalls_ps [lmap segment [dict get $wake segments] {lindex $segment 2}] \
        model_wake_shortfalls_ps [lmap segment [dict get $model_wake segments] {lindex $segment 2}]]
    return [list $parameters $model [fit::agreement [dict get $model errors_ps] [dict get $figures errors_ps]] \
        $notes $shortfalls]
}

# POWER-UP CASE
# The supply ramps from zero with enable low, then enable rises and the logic
# runs its own start-up to lock: bias step, preset of vctrl to vpre, align and
# acquire. Band and trim are written under override at this ratio's presets,
# as in the loop run, because the band search on transistors would add 264
# reference cycles, about an hour of CPU. The run stops a few cycles after
# lock. The ramp is kept to 200 ns, still slow against every gate's delay once
# its devices conduct, and the case takes the frequency runs' 50 steps a ring
# cycle. The last reference cycle before enable gives the disabled core's
# supply.

proc mdll::powerup {folder n band trim} {
    variable tref
    variable powerup_ramp
    variable powerup_settle
    variable powerup_steps
    variable powerup_cycles
    set first $loop::reference_first
    set enable [expr {$first + (ceil(($powerup_ramp + $powerup_settle - $first) / $tref) + 0.5) * $tref}]
    set params [list vdd [setting VDD] tstep [expr {$tref / $n / $powerup_steps}] \
        tbegin [format %.6g $enable] tcycles $powerup_cycles]
    set setup [dict merge [setup] [list logic [list n $n band $band trim $trim] \
        powerup [list ramp $powerup_ramp enable [format %.6g $enable]]]]
    return [loop::powerup_run $folder $params $setup]
}

proc mdll::print_powerup {figures} {
    foreach name {powerup_pulses powerup_runts} {
        puts [format "%s = %d" $name [dict get $figures $name]]
    }
    set widths [dict get $figures powerup_widths_ps]
    if {[llength $widths]} {
        puts "powerup_widths_ps = [join [lmap value $widths {format %.1f $value}] { }]"
    }
    foreach name {powerup_enable_ns powerup_bias_ns powerup_lock_ns powerup_first_clock_ns powerup_vctrl_end powerup_supply_ma disabled_ma disabled_power_mw} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
}

# ONE RATIO
# Band search, preset, trim, the closed loop and its model for one N, printed
# as name = value lines for the parent.

# Progress on stderr, a line as each stage starts, with the time since the
# first, so that a long run shows where it is.
proc mdll::stage {n name} {
    variable started
    if {![info exists started]} {
        set started [clock milliseconds]
    }
    puts stderr [format "loop N = %d: %s (at %.0f s)" $n $name [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc mdll::one {n {compare 0} {powerup 0}} {
    variable tref
    variable loop_steps
    set folder [setting DIR]
    stage $n "band search"
    lassign [band_search $folder $n] band vpre_period vpre
    stage $n "preset of band $band"
    lassign [preset $folder $n $band $vpre_period $vpre] vstart vlock levels periods
    stage $n [format "trim at vlock %.3f V" $vlock]
    set measured [offsets_at $vlock]
    set offsets [dict get $measured offsets]
    set early [dict get $measured early]
    set trim [trim_code [dict map {code zero} [dict get $measured zeros] {expr {$zero - $early}}]]

    stage $n [format "closed loop with the logic, trim %d, vctrl from %.3f V" $trim $vstart]
    set params [dict merge [ratio_params $n] [band_params $band] [trim_params $trim] \
        [list vdd [setting VDD] vstart [format %.5f $vstart] tstep [expr {$tref / $n / $loop_steps}] tcycles $::mdll::cycles]]
    # The power-up case needs only the band and the trim, so it runs in a
    # process of its own beside the closed loop.
    if {$powerup} {
        stage $n "power-up case, beside the closed loop"
        set child [open |[list [info nameofexecutable] [info script] -powerup $n $band $trim 2>@stderr] r]
    }
    set figures [loop::run [file join $folder loop] {} $params \
        [dict merge [setup] [list logic [list n $n band $band trim $trim]]]]
    if {$powerup} {
        set case [read $child]
        if {[catch {close $child} message]} {
            error "power-up case: $message"
        }
    }

    if {$compare} {
        stage $n "model of the same run"
        lassign [compare $folder $n $band $trim $vstart $vlock $vpre $levels $periods $measured $figures] \
            parameters model agreement notes shortfalls
    }
    stage $n "done"

    puts "band = $band"
    puts [format "vpre = %.4f" $vpre]
    puts [format "vstart = %.4f" $vstart]
    puts [format "vlock = %.4f" $vlock]
    puts "trim = $trim"
    puts "trim_mux = [trim_code $offsets]"
    puts [format "early_ps = %.2f" [expr {$early * 1e12}]]
    puts [format "early_mux_ps = %.2f" [expr {($early + [dict get $measured mux]) * 1e12}]]
    dict for {code offset} $offsets {
        puts [format "offset_c%d_ps = %.2f" $code [expr {$offset * 1e12}]]
    }
    loop::print $figures
    if {$compare} {
        dict for {name value} $notes {
            puts [format "%s = %.6g" $name $value]
        }
        dict for {name value} $parameters {
            puts "$name = $value"
        }
        dict for {name values} $shortfalls {
            puts [format "%s = %s" $name [join [lmap value $values {format %.1f [expr {$value * 1e12}]}] " "]]
        }
        puts [format "model_errors_ps = %s" [join [lmap value [dict get $model errors_ps] {format %.1f $value}] " "]]
        puts [format "model_lock_error_ps = %.4g" [dict get $model lock_error_ps]]
        puts [format "agreement_pct = %.3f" $agreement]
    }
    if {$powerup} {
        puts -nonewline $case
    }
}

# The power-up case alone, for mdll::one.
proc mdll::powerup_case {n band trim} {
    print_powerup [powerup [file join [setting DIR] powerup] $n $band $trim]
}

# RATIOS OF A RUN
# PHEMUL_LOOP_RATIOS replaces the corner's list. Only make loop-ratios sets
# it, to run the ratios that sign-off leaves out.

proc mdll::run_ratios {corner args} {
    variable ratios
    variable other_ratios
    if {[llength $args] == 0} {
        return [expr {$corner eq "tt" ? $ratios : $other_ratios}]
    }
    set requested [lindex $args 0]
    if {[catch {llength $requested} count] || $count == 0} {
        error "loop bench: PHEMUL_LOOP_RATIOS \"$requested\" is not a list of ratios"
    }
    set chosen {}
    foreach n $requested {
        if {![regexp {^[5-8]$} $n]} {
            error "loop bench: ratio \"$n\" in PHEMUL_LOOP_RATIOS is not 5, 6, 7 or 8"
        }
        if {$n in $chosen} {
            error "loop bench: ratio $n is repeated in PHEMUL_LOOP_RATIOS"
        }
        lappend chosen $n
    }
    return $chosen
}

# Each row's figure over the ratios run, from each ratio's figures. The power
# row reads the power at N = 8 (800 MHz), so a run without N = 8 has none.
proc mdll::worst {figures ratios} {
    if {[llength $ratios] == 0} {
        error "loop bench: no ratios"
    }
    foreach n $ratios {
        foreach name {lock_error_ps start_error_ps dj_pp_ps power_mw agreement_pct logic_lock lock_compares} {
            if {![dict exists $figures $n $name] || ![regexp $measure::number_pattern [dict get $figures $n $name]]} {
                error "loop bench: no $name for N = $n"
            }
        }
    }
    set values {}
    foreach name {lock_error_ps start_error_ps dj_pp_ps agreement_pct logic_lock lock_compares} {
        dict set values $name [lmap n $ratios {dict get $figures $n $name}]
    }
    set result [dict create \
        lock_error_ps [tcl::mathfunc::max {*}[dict get $values lock_error_ps]] \
        start_error_ps [tcl::mathfunc::min {*}[dict get $values start_error_ps]] \
        dj_pp_ps [tcl::mathfunc::max {*}[dict get $values dj_pp_ps]]]
    if {8 in $ratios} {
        dict set result power_mw [dict get $figures 8 power_mw]
    }
    dict set result logic_lock [tcl::mathfunc::min {*}[dict get $values logic_lock]]
    dict set result lock_compares [tcl::mathfunc::max {*}[dict get $values lock_compares]]
    dict set result agreement_pct [tcl::mathfunc::max {*}[dict get $values agreement_pct]]
    return $result
}

# MAIN
# Each ratio runs in a process of its own, each in a folder of its own, so
# the loops run side by side. Each also runs the model of its loop, which
# needs the model's OSDI library.

proc mdll::main {} {
    variable root
    variable powerup_corners
    if {[info exists ::env(PHEMUL_LOOP_RATIOS)]} {
        set ratios [run_ratios [setting CORNER] $::env(PHEMUL_LOOP_RATIOS)]
    } else {
        set ratios [run_ratios [setting CORNER]]
    }
    if {![file isfile [file join $root build osdi phemul.osdi]]} {
        error "loop bench: no build/osdi/phemul.osdi for the model (make osdi builds it)"
    }
    set folder [setting DIR]
    set channels {}
    foreach n $ratios {
        set dir [file join $folder n$n]
        file mkdir $dir
        set ::env(SIGNOFF_DIR) $dir
        set options [list -compare]
        if {$n == 8 && [setting CORNER] in $powerup_corners} {
            lappend options -powerup
        }
        dict set channels $n [open |[list [info nameofexecutable] [info script] -n $n {*}$options 2>@1] r]
    }
    set ::env(SIGNOFF_DIR) $folder

    set figures {}
    set failed {}
    dict for {n channel} $channels {
        set text [read $channel]
        if {[catch {close $channel} message]} {
            lappend failed "N = $n: [string trim $text]"
            continue
        }
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $n $name $value
                puts "${name}_n$n = $value"
            } elseif {[regexp {^(\w+) = (\S+( \S+)+)$} $line -> name values]} {
                puts "N = $n, $name: $values"
            }
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }

    set worst [worst $figures $ratios]
    puts [format "lock_error_ps = %.3f" [dict get $worst lock_error_ps]]
    puts [format "start_error_ps = %.3f" [dict get $worst start_error_ps]]
    puts [format "dj_pp_ps = %.3f" [dict get $worst dj_pp_ps]]
    if {[dict exists $worst power_mw]} {
        puts [format "power_mw = %.4f" [dict get $worst power_mw]]
    }
    # lock asserted by the logic at the end of every run, and the most compares it took
    puts [format "logic_lock = %d" [dict get $worst logic_lock]]
    puts [format "lock_compares = %d" [dict get $worst lock_compares]]
    foreach n $ratios {
        puts [format "agreement_n%d_pct = %.3f" $n [dict get $figures $n agreement_pct]]
    }
    puts [format "agreement_pct = %.3f" [dict get $worst agreement_pct]]
    if {[dict exists $figures 8 powerup_pulses]} {
        puts "powerup_pulses = [dict get $figures 8 powerup_pulses]"
        puts "disabled_power_mw = [dict get $figures 8 disabled_power_mw]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-powerup"} {
        set status [catch {mdll::powerup_case {*}[lrange $argv 1 3]} message]
    } elseif {[lindex $argv 0] eq "-n"} {
        set status [catch {mdll::one [lindex $argv 1] [expr {"-compare" in $argv}] [expr {"-powerup" in $argv}]} message]
    } else {
        set status [catch mdll::main message]
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
