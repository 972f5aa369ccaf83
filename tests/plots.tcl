# Datasheet script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set plots_script [file join $root scripts plots.tcl]
set table_script [file join $root scripts datasheet_table.tcl]
source $plots_script
source $table_script
source [file join $root tests harness.tcl]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Frequencies from 1.3 to 4.8 GHz in 10 MHz steps
set band_freqs {}
for {set i 130} {$i <= 480} {incr i} {
    lappend band_freqs [expr {$i * 1e7}]
}

# S21 of a delay tau0 + slope (f - 3 GHz) / 3 GHz
proc chirp {freqs tau0 slope} {
    global pi
    lmap f $freqs {
        set x [expr {$f - 3e9}]
        set phase [expr {-2 * $pi * ($tau0 * $x + $slope / 3e9 * $x * $x / 2)}]
        list [expr {0.8 * cos($phase)}] [expr {0.8 * sin($phase)}]
    }
}

# Fitted line at 1.5, 3.0 and 4.5 GHz, in ps
proc fit_points {tau0 slope} {
    global band_freqs
    set s21 [chirp $band_freqs $tau0 $slope]
    set line [plots::fitted_line $band_freqs [group_delay::variation $band_freqs $s21]]
    lmap f {1.5e9 3.0e9 4.5e9} {lindex $line [lsearch -exact -real $band_freqs $f]}
}

puts "datasheet curves"

test fitted_line_of_400ps_chirp {
    lassign [fit_points 300e-12 400e-12] low centre high
    expect {[near $low 100.0 1.0]} "fit reads $low ps at 1.5 GHz"
    expect {[near $centre 300.0 1.0]} "fit reads $centre ps at 3 GHz"
    expect {[near $high 500.0 1.0]} "fit reads $high ps at 4.5 GHz"
}

test fitted_line_doubled_slope_is_caught {
    lassign [fit_points 300e-12 800e-12] low centre high
    expect {[near $high 700.0 1.0] && [near $low -100.0 1.0]} "doubled slope reads $low and $high ps"
}

test fitted_line_swapped_slope_is_caught {
    lassign [fit_points 300e-12 -400e-12] low centre high
    expect {[near $high 100.0 1.0] && [near $low 500.0 1.0]} "swapped slope reads $low and $high ps"
}

test model_case_is_read {
    set rows [group_delay::read_columns [file join $cases model_line.dat] $plots::model_header 31]
    expect {[llength $rows] == 36} "read [llength $rows] rows"
    lassign [lindex $rows 2] f gd_model gd_transistor s21_model s21_transistor
    expect {$f == 1.5e9 && $gd_model == 100.0 && $gd_transistor == 110.0} "row 3 reads $f $gd_model $gd_transistor"
    expect {$s21_model == -0.75 && $s21_transistor == -0.9} "row 3 reads $s21_model $s21_transistor"
}

# Damage the model case one way each, and expect the reader to refuse it
foreach {name edit pattern} {
    bad_header  {lset lines 0 "frequency_hz gd_model_ps gd_transistor_ps s21_model_db"} {has header}
    short_row   {lset lines 10 "2.2000e+09 193.33 201.00 -0.867"} {line 11 has 4 fields}
    bad_number  {lset lines 10 "2.2000e+09 193.33 201.0O -0.867 -1.040"} {line 11 has a bad number "201.0O"}
    nan         {lset lines 10 "2.2000e+09 nan 201.00 -0.867 -1.040"} {line 11 has a bad number "nan"}
    falling     {lset lines 10 [lindex $lines 8]} {line 11: frequency_hz is not rising}
    truncated   {set lines [lrange $lines 0 20]} {20 rows, at least 31}
    empty       {set lines {}} {is empty}
} {
    test model_case_${name}_fails [string map [list @EDIT@ $edit @PATTERN@ $pattern @NAME@ $name] {
        set lines [split [string trimright [read_text [file join $cases model_line.dat]]] \n]
        @EDIT@
        set path [write_text $scratch/@NAME@.dat [join $lines \n]\n]
        expect {[catch {group_delay::read_columns $path $plots::model_header 31} message]} "damaged file was read"
        expect {[regexp -- {@PATTERN@} $message]} "message \"$message\""
    }]
}

test tap_rows_map_sign_one_to_negative_codes {
    set table {}
    for {set mag 0} {$mag < 16} {incr mag} {
        dict set table 0,$mag [list [expr {-0.07 * $mag}] [expr {0.01 * $mag}]]
        dict set table 1,$mag [list [expr {0.5 + 0.07 * $mag}] [expr {-0.02 * $mag}]]
    }
    set rows [plots::tap_rows $table]
    expect {[llength $rows] == 31} "[llength $rows] rows"
    foreach {code re im} {-15 1.55 -0.3 -3 0.71 -0.06 0 0.0 0.0 3 -0.21 0.03 15 -1.05 0.15} {
        set row [lsearch -exact -index 0 -inline $rows $code]
        expect {[near [lindex $row 1] $re 1e-9] && [near [lindex $row 2] $im 1e-9]} "code $code reads $row"
    }
}

# Run folder with only the typical corner of Range A
set partial $scratch/partial
file mkdir $partial/spec/line_a/typical
set handle [open $partial/spec/line_a/typical/sparams.dat w]
puts $handle " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"
foreach f $band_freqs point [chirp $band_freqs 300e-12 400e-12] {
    puts $handle [format " %.8e 0.05 0.0 %.8e %.8e %.8e %.8e 0.05 0.0" $f {*}$point {*}$point]
}
close $handle
write_text $partial/spec/line_a/typical/cells.spice "* tap_cell, extracted by Magic\n.subckt tap_cell BASE\n.ends\n"
write_text $partial/spec/line_a/typical/run.sp "* line\nxtap base tap_cell\n"

test missing_sweep_fails {
    set result [run $plots_script --runs $partial --data $scratch/data --out $scratch/png group_delay]
    expect_failure $result {line_a/slow/sparams.dat}
    expect_failure $result {1 of 1 figures failed: group_delay}
}

test titles_name_the_view_of_the_run {
    file mkdir $partial/spec/line_b/typical
    file copy -force $partial/spec/line_a/typical/sparams.dat $partial/spec/line_b/typical/sparams.dat
    write_text $partial/spec/line_b/typical/cells.spice "* tap_cell\n.subckt tap_cell BASE\n.ends\n"
    write_text $partial/spec/line_b/typical/run.sp "* line\nxtap base tap_cell\n"
    set result [run $plots_script --runs $partial --data $scratch/data --out $scratch/png --corners typical group_delay]
    expect {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result errors]"
    expect {[string match "*Range A group delay, extracted tap cell (*" [read_text $scratch/data/group_delay_a.gp]]} \
        "Range A title does not say extracted"
    expect {[string match "*Range B group delay, schematic (*" [read_text $scratch/data/group_delay_b.gp]]} \
        "Range B title does not say schematic"
    file delete -force $partial/spec/line_b
}

test ranges_option_draws_the_16_tap_ranges {
    file mkdir $partial/spec/line_a16/typical
    file copy -force $partial/spec/line_a/typical/sparams.dat $partial/spec/line_a16/typical/sparams.dat
    file copy -force $partial/spec/line_a/typical/cells.spice $partial/spec/line_a16/typical/cells.spice
    file copy -force $partial/spec/line_a/typical/run.sp $partial/spec/line_a16/typical/run.sp
    set result [run $plots_script --runs $partial --data $scratch/data --out $scratch/png --corners typical \
        --ranges a16 group_delay sparameters]
    expect {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result errors]"
    expect {[file size $scratch/png/group_delay_a16.png] > 0} "group_delay_a16.png was not drawn"
    expect {[string match "*Range A16 S21 at each corner*" [read_text $scratch/data/s21_corners_a16.gp]]} \
        "the A16 title is wrong"
    expect {[string match "*title 'limit'*" [read_text $scratch/data/s21_corners_a16.gp]]} \
        "the A16 S21 limit is not drawn"
    file delete -force $partial/spec/line_a16
}

test view_names_the_extracted_cells {
    set views $scratch/views
    write_text $views/spec/whole/typical/cells.spice "* tap_cell, extracted by Magic\n.subckt tap_cell BASE\n.ends\n* line_caps, extracted by Magic\n.subckt line_caps B\n.ends\n"
    write_text $views/spec/mixed/typical/cells.spice "* input_buffer\n.subckt input_buffer RFIN\n.ends\n* tap_cell, extracted by Magic\n.subckt tap_cell BASE\n.ends\n"
    write_text $views/spec/whole/typical/run.sp "* line\nxtap base tap_cell\nxcaps\n+ b line_caps\n"
    write_text $views/spec/mixed/typical/run.sp "* line\nxin rfin input_buffer\nxtap base tap_cell\n"
    set whole [datasheet::view $views whole]
    set mixed [datasheet::view $views mixed]
    expect {$whole eq "extracted core"} "whole reads \"$whole\""
    expect {$mixed eq "extracted tap cell; input buffer schematic"} "mixed reads \"$mixed\""
}

test view_leaves_out_cells_that_the_run_does_not_place {
    set views $scratch/views
    write_text $views/spec/unplaced/typical/cells.spice "* bias16\n.subckt bias16 IREF\n.ends\n* tap_cell, extracted by Magic\n.subckt tap_cell BASE\n.ends\n* line_caps, extracted by Magic\n.subckt line_caps B\n.ends\n"
    write_text $views/spec/unplaced/typical/run.sp "* line\nxtap base tap_cell\nxcaps b line_caps\n"
    set unplaced [datasheet::view $views unplaced]
    expect {$unplaced eq "extracted core"} "unplaced reads \"$unplaced\""
}

test view_names_a_schematic_cell_beside_the_extracted_core {
    set views $scratch/views
    write_text $views/spec/core16/typical/cells.spice "* bias16\n.subckt bias16 IREF\n.ends\n* tap_cell, extracted by Magic\n.subckt tap_cell BASE\n.ends\n* line_caps, extracted by Magic\n.subckt line_caps B\n.ends\n"
    write_text $views/spec/core16/typical/run.sp "* line\nxbias iref bias16\nxtap base tap_cell\nxcaps b line_caps\n"
    set core16 [datasheet::view $views core16]
    expect {$core16 eq "extracted core, bias16 schematic"} "core16 reads \"$core16\""
}

test view_without_a_deck_fails {
    set views $scratch/views
    write_text $views/spec/nodeck/typical/cells.spice "* tap_cell, extracted by Magic\n.subckt tap_cell BASE\n.ends\n"
    expect {[catch {datasheet::view $views nodeck} message] && [string match "*no run.sp*" $message]} \
        "a run folder without run.sp gave \"$message\""
}

test missing_run_folder_fails {
    expect_failure [run $plots_script --runs $scratch/none --data $scratch/data --out $scratch/png] {no run folder}
}

test unknown_figure_fails {
    expect_failure [run $plots_script --runs $partial group_delays] {unknown figure}
}

test garbled_burst_fails {
    write_text $partial/spec/burst/typical/burst.dat " time v(slewed) v(load)\n 0.0 0.0 0.0\n 3e-12 1e-3 x\n"
    expect_failure [run $plots_script --runs $partial --data $scratch/data --out $scratch/png burst] {line 3 has a bad number "x"}
    expect {![file exists $scratch/png/burst.png]} "burst.png was drawn"
}

test missing_model_fails_after_other_figures {
    set result [run $plots_script --runs $partial --data $scratch/data --out $scratch/png \
        --tables [file join $root data] tap_gain model]
    expect_failure $result {spec/model/typical/model_line.dat}
    expect_failure $result {1 of 2 figures failed: model}
    expect {[file size $scratch/png/tap_gain.png] > 0} "tap_gain.png was not drawn"
}

test model_case_is_drawn {
    file mkdir $partial/spec/model/typical
    file copy -force [file join $cases model_line.dat] $partial/spec/model/typical/model_line.dat
    set result [run $plots_script --runs $partial --data $scratch/data --out $scratch/png --corners typical model]
    expect {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result errors]"
    foreach name {model_group_delay model_s21} {
        expect {[file size $scratch/png/$name.png] > 0} "$name.png was not drawn"
    }
}

puts "characteristics table"

test summary_picks_least_and_greatest_in_both_orders {
    foreach entries {
        {{typical 5.0} {slow 9.0} {fast 1.0}}
        {{fast 1.0} {slow 9.0} {typical 5.0}}
        {{slow 1.0} {typical 5.0} {fast 9.0}}
    } {
        set summary [datasheet::summary $entries]
        expect {[dict get $summary least] == 1.0} "least of $entries reads [dict get $summary least]"
        expect {[dict get $summary greatest] == 9.0} "greatest of $entries reads [dict get $summary greatest]"
        expect {[dict get $summary typical] == 5.0} "typical of $entries reads [dict get $summary typical]"
    }
}

test summary_of_samples_and_conditions {
    set summary [datasheet::summary {{{typical sample 1} 3.0} {{typical sample 2} -2.0}}]
    expect {[dict get $summary typical] eq ""} "samples give a typical of [dict get $summary typical]"
    expect {[dict get $summary where] eq "typical, 2 mismatch samples"} "where reads [dict get $summary where]"
    set summary [datasheet::summary {{{slow temp=105} -5.8} {{typical temp=105} -3.9}}]
    expect {[dict get $summary where] eq "slow, typical at temp=105"} "where reads [dict get $summary where]"
    expect {[dict get $summary least] == -5.8} "least reads [dict get $summary least]"
}

# Small configuration, run folder and values
set config [write_text $scratch/table/signoff/own.toml [string map [list @LIMITS@ $scratch/table/signoff/own.limits.toml] {
include = "@LIMITS@"

[[bench]]
name = "line_a"

[[spec]]
name = "ring"
figure = "stability.ring_decay_db"
max = -6
unit = "dB"
about = "Ring-down"
}]]
write_text $scratch/table/signoff/own.limits.toml {
kind = "models"

[[spec]]
name = "gd_variation_a"
figure = "line_a.gd_var_ps"
min = 340
max = 460
unit = "ps"
about = "Range A group-delay variation"

[[spec]]
name = "weights_slope_a"
figure = "weights.slope_error_a_pct"
max = 5
unit = "%"
about = "Range A slope error"

[[spec]]
name = "input_p1db"
figure = "compression.input_p1db_dbm"
min = -12
unit = "dBm"
stretch = true
about = "Input compression"
}
set table_runs $scratch/table/runs
write_text $table_runs/spec/line_a/typical/cells.spice "* tap_cell, extracted by Magic\n.subckt tap_cell BASE\n.ends\n"
write_text $table_runs/spec/line_a/typical/run.sp "* line\nxtap base tap_cell\n"
write_text $table_runs/spec/compression/typical/cells.spice "* input_buffer\n.subckt input_buffer RFIN\n.ends\n"
write_text $table_runs/spec/compression/typical/run.sp "* line\nxin rfin input_buffer\n"
write_text $table_runs/spec/weights/typical/cells.spice "* tap_cell, extracted by Magic\n"
write_text $table_runs/spec/weights/typical/run.sp "* weights\n"
write_text $table_runs/spec/table.md [join {
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    "|---|---|---|---|---|---|---|---|"
    "| Range A group-delay variation | at least 340, at most 460 | 429.2 | ps | slow | 372.1 | 429.2 | met on the schematic |"
    "| Range A slope error | at most 5 | 1.3 | % | typical | 1.3 | 1.3 | met |"
    "| Input compression | at least -12 | -13.3 | dBm | slow | -13.3 | -11.6 | missed (stretch) |"
} \n]\n
set good_values [join {
    row,where,value,unit,netlist
    gd_variation_a,slow,429.1622,ps,schematic
    gd_variation_a,typical,401.9864,ps,schematic
    gd_variation_a,fast,372.0597,ps,schematic
    weights_slope_a,typical,1.299,%,schematic
    input_p1db,typical,-12.8,dBm,schematic
    input_p1db,slow,-13.3,dBm,schematic
    input_p1db,fast,-11.6,dBm,schematic
} \n]\n

test table_from_a_small_run {
    write_text $table_runs/spec/values.csv $good_values
    set out $scratch/table/characteristics.rst
    set result [run $table_script --runs $table_runs --config $config --label "test run" --out $out]
    expect {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result errors]"
    set text [read_text $out]
    expect {[string match ".. Generated by scripts/datasheet_table.tcl from the run folder $table_runs (test run). Do not edit.\n*" $text]} \
        "first line reads \"[lindex [split $text \n] 0]\""
    expect {[string first "from the run folder ``$table_runs``, made by test run." $text] >= 0} "the run is not named in the text"
    set expected [join {
        "   * - Range A group-delay variation"
        "     - 372.1"
        "     - 402.0"
        "     - 429.2"
        "     - 340 to 460"
        "     - ps"
        "     - extracted tap cell"
        "     - ``line_a``, slow, typical, fast"
    } \n]
    expect {[string first $expected $text] >= 0} "Range A row is not as expected in:\n$text"
    set expected [join {
        "   * - Input compression (stretch)"
        "     - -13.3"
        "     - -12.8"
        "     - -11.6"
        "     - -12 min"
        "     - dBm"
        "     - schematic"
    } \n]
    expect {[string first $expected $text] >= 0} "compression row is not as expected in:\n$text"
    set expected [join {
        "   * - Range A slope error"
        "     - 1.30"
        "     - 1.30"
        "     - 1.30"
        "     - 5 max"
        "     - \\%"
        "     - synthesis model"
    } \n]
    expect {[string first $expected $text] >= 0} "weights row is not as expected in:\n$text"
    expect {[string first "no figure here: ``ring``." $text] >= 0} "ring is not listed as not reached"
    expect {[string first "``input_p1db``: missed (stretch)" $text] >= 0} "the missed stretch row is not noted"
}

foreach {name values pattern} {
    garbled_value {gd_variation_a,slow,429.1O,ps,schematic} {line 2 is garbled}
    extra_field {gd_variation_a,slow,429.1,ps,schematic,x} {line 2 has 6 fields}
    unknown_row {gd_variation_c,slow,429.1,ps,schematic} {row gd_variation_c, which is not in}
} {
    test values_${name}_fails [string map [list @VALUES@ $values @PATTERN@ $pattern] {
        write_text $table_runs/spec/values.csv "row,where,value,unit,netlist\n@VALUES@\n"
        expect_failure [run $table_script --runs $table_runs --config $config --out $scratch/table/out.rst] {@PATTERN@}
    }]
}

test values_without_rows_fail {
    write_text $table_runs/spec/values.csv "row,where,value,unit,netlist\n"
    expect_failure [run $table_script --runs $table_runs --config $config --out $scratch/table/out.rst] {has no values}
}

test missing_values_fail {
    file delete $table_runs/spec/values.csv
    expect_failure [run $table_script --runs $table_runs --config $config --out $scratch/table/out.rst] {no values file}
}

test missing_bench_folder_fails {
    write_text $table_runs/spec/values.csv $good_values
    file delete -force $table_runs/spec/compression
    expect_failure [run $table_script --runs $table_runs --config $config --out $scratch/table/out.rst] \
        {no run folder of bench compression}
}

finish
