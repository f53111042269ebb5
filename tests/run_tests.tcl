set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set bandwidth [file join $here .. benches bandwidth.tcl]
set gain_sigma [file join $here .. benches gain_sigma.tcl]
set power_figures [file join $here .. flow power_figures.sh]

# CASES
# file, figure, expected value, tolerance (absolute, in the figure's unit)
set expected {
    function_worst_first.sp   error_pct_fs        3.0    0.01
    function_worst_last.sp    error_pct_fs        3.0    0.01
    function_swapped_sign.sp  error_pct_fs        200.0  0.1
    function_worst_first.sp   gain_error_pct      0.25   0.01
    function_worst_last.sp    gain_error_pct      0.25   0.01
    function_swapped_sign.sp  gain_error_pct      -50.0  0.01
    function_no_output.sp     error_pct_fs        fail   0
    static_worst_high.sp      error_pct_fs        4.0    0.01
    static_worst_high.sp      error_low_pct_fs    3.0    0.01
    static_worst_high.sp      node_a_excursion_mv 0.5    0.01
    static_worst_high.sp      node_b_excursion_mv 1.5    0.01
    static_worst_low.sp       error_pct_fs        4.0    0.01
    static_worst_low.sp       error_high_pct_fs   3.0    0.01
    feedthrough_worst_low.sp  feedthrough_pct_fs  6.0    0.01
    feedthrough_worst_low.sp  feedthrough_high_pct_fs 4.0 0.01
    feedthrough_worst_high.sp feedthrough_pct_fs  6.0    0.01
    feedthrough_worst_high.sp feedthrough_low_pct_fs 4.0 0.01
    feedthrough_no_ib.sp      feedthrough_pct_fs  fail   0
    divider_worst_last.sp     error_pct           4.0    0.01
    divider_worst_first.sp    error_pct           4.0    0.01
    divider_worst_first.sp    iden_pin_mv         0.3    0.001
    startup_worst_n2.sp       startup_us          224.0  0.5
    startup_worst_n2.sp       wake_us             224.0  0.5
    startup_worst_ib.sp       startup_us          224.0  0.5
    startup_worst_ib.sp       startup_n6_us       186.2  0.5
    startup_no_feed.sp        startup_us          fail   0
    supply_worst_away.sp      error_pct_fs        3.0    0.01
    supply_worst_away.sp      error_back_pct_fs   2.0    0.01
    supply_worst_back.sp      error_pct_fs        3.0    0.01
    supply_worst_back.sp      error_away_pct_fs   2.0    0.01
    supply_no_output.sp       error_pct_fs        fail   0
    drift_rising.sp           drift_pct_fs        0.5    0.01
    drift_falling.sp          drift_pct_fs        0.5    0.01
    drift_no_ready.sp         drift_pct_fs        fail   0
    drift_returning.sp        drift_pct_fs        1.0    0.01
    drift_dipping.sp          drift_pct_fs        1.0    0.01
    power_pulsed.sp           power_uw            1.2    0.005
    thd_two_percent.sp        thd_pct             2.0    0.01
    leak_four_fa.sp           leak_worst_fa       4.0    0.001
    core_worst_first.sp       error_pct_fs        3.0    0.01
    core_worst_last.sp        error_pct_fs        3.0    0.01
    core_swapped_nodes.sp     error_pct_fs        200.0  0.1
    core_no_node_b.sp         error_pct_fs        fail   0
    core_worst_first.sp       gain_pct            -0.25  0.001
    core_worst_last.sp        gain_pct            -0.75  0.001
    core_swapped_nodes.sp     gain_pct            -200.0 0.01
    core_worst_first.sp       weight              0.3636 0.0001
    leak_out_of_gate.sp       leak_worst_fa       101.0  0.01
    leak_out_of_gate.sp       leak_60mv_fa        -101.0 0.01
    bw_projection_high_step.sp gain_low_x1_12khz  0.8575 0.005
    bw_projection_high_step.sp gain_low_x2_22khz  0.7507 0.005
    bw_projection_high_step.sp gain_high_x2_60khz 0.7071 0.005
    bw_projection_low_step.sp gain_low_x1_12khz   0.7717 0.005
    bw_projection_low_step.sp gain_high_x1_45khz  0.6693 0.005
    bw_pole.log               bw_low_khz          20.0   0.6
    bw_pole.log               bw_high_khz         50.0   1.5
    bw_pole_shuffled.log      bw_low_khz          20.0   0.6
    bw_pole_shuffled.log      bw_high_khz         50.0   1.5
    bw_missing_high.log       bw_high_khz         fail   0
    bw_garbled.log            bw_low_khz          fail   0
    bw_no_crossing.log        bw_low_khz          fail   0
    noise_resistor.sp         dr_db               80.897 0.01
    noise_resistor.sp         noise_uv            12.810 0.005
    noise_no_ib.sp            dr_db               fail   0
    noise_no_analysis.sp      dr_db               fail   0
    power_report_known.power  logic_power_nw      121.0  0.01
    power_report_known.power  logic_leakage_nw    42.1   0.01
    power_report_garbled.power logic_power_nw     fail   0
    power_report_no_total.power logic_power_nw    fail   0
    gain_three.samples        gain_mean_pct       2.0    0.001
    gain_three.samples        gain_sigma_pct      1.0    0.001
    gain_garbled.samples      gain_sigma_pct      fail   0
    gain_short.samples        gain_sigma_pct      fail   0
}

# RUNS
# A run fails where the tool exits non-zero, or ngspice reports an error or a failed measure,
# as the sign-off tool would void such a run.
proc run_case {cases bandwidth gain_sigma power_figures file} {
    set path [file join $cases $file]
    if {[file extension $file] eq ".samples"} {
        # Three samples' function logs, as signoff leaves them.
        set code [catch {exec tclsh $gain_sigma read $path 3 2>@1} output]
    } elseif {[file extension $file] eq ".power"} {
        set code [catch {exec bash $power_figures $path 2>@1} output]
    } elseif {[file extension $file] eq ".log"} {
        set code [catch {exec tclsh $bandwidth $path 2>@1} output]
    } else {
        set code [catch {exec -ignorestderr ngspice -b $path 2>@1} output]
        if {[regexp -line {^\s*(Error|ERROR)\y|failed!} $output]} { set code 1 }
    }
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

if {[auto_execok ngspice] eq ""} {
    puts "ngspice is not on PATH"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set runs [dict create]
cd $cases
foreach {file name value tolerance} $expected {
    if {![dict exists $runs $file]} { dict set runs $file [run_case $cases $bandwidth $gain_sigma $power_figures $file] }
    lassign [dict get $runs $file] code output
    set got [figure $output $name]
    if {$value eq "fail"} {
        set ok [expr {$code != 0}]
        set said "must fail, ran with code $code"
    } else {
        set ok [expr {$code == 0 && $got ne "" && abs($got - $value) <= $tolerance}]
        set said "$name = $got, expected $value +- $tolerance"
    }
    if {$ok} { incr passed } else { incr failed }
    puts [format "%-4s %-28s %s" [expr {$ok ? "ok" : "FAIL"}] $file $said]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
