# Script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set group_delay_script [file join $root scripts group_delay.tcl]
set weights_script [file join $root scripts weights.tcl]
source $weights_script
source [file join $root tests harness.tcl]

# Frequencies from first to last in steps, all in 10 MHz units
proc sweep_frequencies {first last {step 1}} {
    set result {}
    for {set i $first} {$i <= $last} {incr i $step} {
        lappend result [expr {$i * 1e7}]
    }
    return $result
}

# S21 of a delay tau(f) = tau0 + slope (f - 3 GHz) / 3 GHz + ripple cos(2 pi (f - 3 GHz) / period)
proc chirp {freqs tau0 slope {ripple 0.0} {period 0.5e9} {magnitude 0.8}} {
    global pi
    lmap f $freqs {
        set x [expr {$f - 3e9}]
        set integral [expr {$tau0 * $x + $slope / 3e9 * $x * $x / 2
            + $ripple * $period / (2 * $pi) * sin(2 * $pi * $x / $period)}]
        set phase [expr {-2 * $pi * $integral}]
        list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]
    }
}

# Constant reflection on every point
proc flat {freqs magnitude} {
    lmap f $freqs {list $magnitude 0.0}
}

# Write a sweep in the ngspice wrdata form, S12 equal to S21
proc write_sweep {path freqs s21 {s11 {}} {s22 {}}} {
    if {$s11 eq ""} {
        set s11 [flat $freqs 0.05]
    }
    if {$s22 eq ""} {
        set s22 [flat $freqs 0.05]
    }
    set handle [open $path w]
    puts $handle [format "%-16s" " frequency"][join [lmap name {S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2} {
        format "%-16s" $name}] ""]
    foreach f $freqs a $s11 b $s21 d $s22 {
        set row [format " %.8e" $f]
        foreach value [list {*}$a {*}$b {*}$b {*}$d] {
            append row [format "  %.8e" $value]
        }
        puts $handle "$row "
    }
    close $handle
    return $path
}

# Replace one line of a file
proc replace_line {source target index text} {
    set handle [open $source]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    lset lines $index $text
    set handle [open $target w]
    puts $handle [join $lines \n]
    close $handle
    return $target
}

set band_freqs [sweep_frequencies 130 480]

puts "group delay extraction"

test ideal_100ps_line {
    set path [write_sweep $scratch/ideal.dat $band_freqs [chirp $band_freqs 100e-12 0.0]]
    set sweep [group_delay::read_sweep $path]
    set delay [group_delay::variation [dict get $sweep freq] [dict get $sweep s21]]
    foreach i [group_delay::band_indices [dict get $sweep freq]] {
        set tau [expr {[lindex [dict get $delay delay] $i] * 1e12}]
        expect {[near $tau 100.0 1.0]} "group delay reads $tau ps at point $i"
    }
    set result [run $group_delay_script $path]
    expect {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result errors]"
    set figures [figures [dict get $result output]]
    expect {[dict size $figures] == 6} "printed [dict size $figures] figures"
    expect {[near [dict get $figures gd_var_ps] 0.0 0.5]} "gd_var_ps reads [dict get $figures gd_var_ps]"
    expect {[dict get $figures gd_ripple_ps] < 0.5} "gd_ripple_ps reads [dict get $figures gd_ripple_ps]"
}

test chirp_400ps_with_30ps_ripple {
    set delay [group_delay::variation $band_freqs [chirp $band_freqs 500e-12 400e-12 30e-12]]
    set variation [dict get $delay gd_var_ps]
    set ripple [dict get $delay gd_ripple_ps]
    expect {[near $variation 400.0 1.0]} "gd_var_ps reads $variation"

    # A 30 ps cosine has 21.2 ps rms, less 0.3% from the central difference
    expect {[near $ripple 21.16 0.3]} "gd_ripple_ps reads $ripple"
}

test chirp_slope_doubled_is_caught {
    set variation [dict get [group_delay::variation $band_freqs [chirp $band_freqs 500e-12 800e-12 30e-12]] gd_var_ps]
    expect {![near $variation 400.0 1.0]} "doubled slope still reads $variation"
    expect {[near $variation 800.0 1.0]} "doubled slope reads $variation"
}

test chirp_slope_swapped_is_caught {
    set variation [dict get [group_delay::variation $band_freqs [chirp $band_freqs 500e-12 -400e-12 30e-12]] gd_var_ps]
    expect {![near $variation 400.0 1.0]} "swapped slope still reads $variation"
    expect {[near $variation -400.0 1.0]} "swapped slope reads $variation"
}

test conjugated_sweep_is_flagged {
    set s21 [lmap point [chirp $band_freqs 300e-12 400e-12] {list [lindex $point 0] [expr {-[lindex $point 1]}]}]
    set path [write_sweep $scratch/conjugated.dat $band_freqs $s21]
    expect_failure [run $group_delay_script $path] {negative.*sign flip}
}

test phase_step_is_flagged {
    set s21 [chirp $band_freqs 100e-12 0.0]
    set i [lsearch -exact -real $band_freqs 3e9]
    lset s21 $i [lmap value [lindex $s21 $i] {expr {-$value}}]
    set path [write_sweep $scratch/flipped.dat $band_freqs $s21]
    expect_failure [run $group_delay_script $path] {steps by .* rad at 3 GHz \(sign flip\)}
}

test truncated_sweep_fails {
    set freqs [sweep_frequencies 130 440]
    set path [write_sweep $scratch/truncated.dat $freqs [chirp $freqs 100e-12 0.0]]
    expect_failure [run $group_delay_script $path] {truncated}
}

test sweep_cut_in_a_row_fails {
    set full [write_sweep $scratch/full.dat $band_freqs [chirp $band_freqs 100e-12 0.0]]
    set handle [open $full]
    set text [read $handle]
    close $handle
    set handle [open $scratch/cut.dat w]
    puts -nonewline $handle [string range $text 0 end-60]
    close $handle
    expect_failure [run $group_delay_script $scratch/cut.dat] {line 352 has \d fields, expected 9}
}

test garbled_line_fails {
    set full [write_sweep $scratch/full.dat $band_freqs [chirp $band_freqs 100e-12 0.0]]
    set path [replace_line $full $scratch/garbled.dat 100 \
        " 2.28000000e+09  4.9e-02  0.0e+00  7.1e-01 -3.6e-O1  7.1e-01 -3.6e-01  4.9e-02  0.0e+00"]
    expect_failure [run $group_delay_script $path] {line 101 has a bad number "-3.6e-O1"}
}

test not_a_number_fails {
    set full [write_sweep $scratch/full.dat $band_freqs [chirp $band_freqs 100e-12 0.0]]
    set path [replace_line $full $scratch/nan.dat 200 \
        " 3.28000000e+09  4.9e-02  0.0e+00  nan -3.6e-01  7.1e-01 -3.6e-01  4.9e-02  0.0e+00"]
    expect_failure [run $group_delay_script $path] {line 201 has a bad number "nan"}
}

test empty_file_fails {
    expect_failure [run $group_delay_script [file join $cases empty.dat]] {is empty}
}

test missing_file_fails {
    expect_failure [run $group_delay_script $scratch/none.dat] {no sweep file}
}

test bad_header_fails {
    expect_failure [run $group_delay_script [file join $cases bad_header.dat]] {has header .*expected}
}

test falling_frequency_fails {
    set freqs [sweep_frequencies 130 480]
    lset freqs 150 [lindex $freqs 148]
    set path [write_sweep $scratch/falling.dat $freqs [chirp $freqs 100e-12 0.0]]
    expect_failure [run $group_delay_script $path] {frequency is not rising}
}

test too_few_points_fail {
    set freqs [sweep_frequencies 130 480 25]
    set path [write_sweep $scratch/coarse.dat $freqs [chirp $freqs 100e-12 0.0]]
    expect_failure [run $group_delay_script $path] {points in the band}
}

test bench_mode_reads_signoff_dir {
    file mkdir $scratch/bench
    write_sweep $scratch/bench/sparams.dat $band_freqs [chirp $band_freqs 300e-12 400e-12]
    set env(SIGNOFF_DIR) $scratch/bench
    set result [run $group_delay_script --bench]
    unset env(SIGNOFF_DIR)
    expect {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result errors]"
    set variation [dict get [figures [dict get $result output]] gd_var_ps]
    expect {[near $variation 400.0 1.0]} "gd_var_ps reads $variation"
}

test bench_mode_without_signoff_dir_fails {
    if {[info exists env(SIGNOFF_DIR)]} {
        unset env(SIGNOFF_DIR)
    }
    expect_failure [run $group_delay_script --bench] {SIGNOFF_DIR}
}

# Worst levels with the worst point early and late, and a worse point outside the band
foreach order {early late} {
    test levels_worst_$order {
        set early [lsearch -exact -real $band_freqs 1.7e9]
        set late [lsearch -exact -real $band_freqs 4.3e9]
        set outside [lsearch -exact -real $band_freqs 1.4e9]
        lassign [expr {"$order" eq "early" ? [list $early $late] : [list $late $early]}] worst other
        set s21 [chirp $band_freqs 300e-12 400e-12 0.0 0.5e9 0.8]
        set s11 [flat $band_freqs 0.1]
        set s22 [flat $band_freqs 0.1]
        lset s21 $worst [lmap value [lindex $s21 $worst] {expr {$value * 0.5 / 0.8}}]
        lset s21 $other [lmap value [lindex $s21 $other] {expr {$value * 0.9 / 0.8}}]
        lset s21 $outside [lmap value [lindex $s21 $outside] {expr {$value * 0.1 / 0.8}}]
        lset s11 $worst {0.3 0.0}
        lset s11 $other {0.2 0.0}
        lset s11 $outside {0.9 0.0}
        lset s22 $worst {0.0 -0.25}
        lset s22 $other {0.0 0.15}
        lset s22 $outside {0.9 0.0}
        set path [write_sweep $scratch/levels.dat $band_freqs $s21 $s11 $s22]
        set result [run $group_delay_script $path]
        expect {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result errors]"
        set figures [figures [dict get $result output]]
        foreach {name expected} [list \
                s21_min_db [expr {20 * log10(0.5)}] \
                s21_spread_db [expr {20 * log10(0.9 / 0.5)}] \
                s11_max_db [expr {20 * log10(0.3)}] \
                s22_max_db [expr {20 * log10(0.25)}]] {
            expect {[near [dict get $figures $name] $expected 0.001]} \
                "$name reads [dict get $figures $name], expected [format %.4f $expected]"
        }
    }
}

puts "weight synthesis"

set table [weights::provisional_table]
set tables [dict create typical $table slow $table fast $table]
set ideal [weights::ideal_line_model]
weights::set_line_models [dict create typical $ideal slow $ideal fast $ideal]

# Write a line model table of ideal 450 fF sections and flat buffers, or with one line changed
proc write_line_model {path {row_text {}} {line 0}} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# line model for a test"
    puts $handle "freq_hz\th_in_re\th_in_im\th_out_re\th_out_im\th_tap_re\th_tap_im\tc_tap_base_ff\tg_tap_base_ms\tc_tap_collector_ff\tg_tap_collector_ms\tc_odd_base_ff\tg_odd_base_ms\tc_odd_collector_ff\tg_odd_collector_ms"
    set row 0
    foreach f [weights::frequencies] {
        incr row
        if {$row == $line} {
            if {$row_text ne ""} {
                puts $handle $row_text
            }
            continue
        }
        puts $handle [format "%.6e\t0.5\t0\t1\t0\t1\t0\t440\t0.2\t460\t0\t460\t-0.2\t440\t0" $f]
    }
    close $handle
    return $path
}

# Write a table in the form of the simulated ones
proc write_table {path table} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "sign\tmag\tgain_re\tgain_im"
    dict for {code gain} $table {
        puts $handle "[join [split $code ,] \t]\t[join $gain \t]"
    }
    close $handle
    return $path
}

# Gain compressed as the square root of the code, which bends every set
proc compressed_table {} {
    set result {}
    foreach sign {0 1} {
        for {set mag 0} {$mag < 16} {incr mag} {
            dict set result $sign,$mag [list [expr {($sign ? -1 : 1) * sqrt($mag / 15.0)}] 0.0]
        }
    }
    return $result
}

# Codes from signed integers
proc codes_of {values} {
    lmap value $values {list [expr {$value < 0}] [expr {abs($value)}]}
}

test tap_3_target_gives_15_on_tap_3 {
    set setup [weights::fit_setup $table 0]
    lassign [lindex [dict get $setup columns] 3] target_re target_im
    set codes [weights::quantize [weights::fit $setup [list $target_re $target_im]] $table]
    set signed [lmap code $codes {weights::signed $code}]
    expect {$signed eq {0 0 0 15 0 0 0 0}} "codes $signed"
}

test target_chirp_rises {
    set target [weights::target 300.0 400.0]
    set s21 [lmap re [lindex $target 0] im [lindex $target 1] {list $re $im}]
    set variation [dict get [group_delay::variation [weights::frequencies] $s21] gd_var_ps]
    expect {[near $variation 400.0 1.0]} "target chirp reads $variation ps"
}

test rising_chirp_gives_positive_slope {
    lassign [weights::synthesize a $tables] codes figures
    set slope [dict get $figures slope]
    expect {$slope > 0} "range a slope reads $slope ps"
    expect {[dict get $figures slope_error_pct] <= 5.0} "range a slope reads $slope ps"
    expect {[dict get $figures ripple] < 25.0} "range a ripple reads [dict get $figures ripple] ps"
}

test sum_zero_set_is_accepted {
    set codes {{0 1} {0 2} {0 7} {0 4} {1 3} {1 15} {0 10} {1 6}}
    set ratio [weights::check_sum $codes $table]
    expect {$ratio < 0.05} "sum ratio reads $ratio"
}

test large_sum_is_rejected {
    foreach codes {
        {{0 15} {0 15} {0 15} {0 15} {0 15} {0 15} {0 15} {0 15}}
        {{0 0} {0 0} {0 0} {0 15} {0 0} {0 0} {0 0} {0 0}}
        {{0 1} {0 2} {0 7} {0 4} {1 3} {1 15} {0 10} {0 6}}
    } {
        set ratio [weights::sum_ratio $codes $table]
        expect {$ratio > 0.2} "sum ratio of [lmap code $codes {weights::signed $code}] reads $ratio"
        expect {[catch {weights::check_sum $codes $table} message]} "set [lmap code $codes {weights::signed $code}] passed"
        expect {[string match *echo* $message]} "message \"$message\""
    }
}

test word_packs_tap_0_low {
    set codes {{1 1} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 15}}
    set word [weights::word $codes]
    expect {$word eq "7800000011"} "word reads $word"
    set word [weights::word {{0 1} {0 2} {0 7} {0 4} {1 3} {1 15} {0 10} {1 6}}]
    expect {$word eq "B2BF321C41"} "word reads $word"
}

# Tap 7 lies 28 sections out and back from node 0
test ideal_line_delays_tap_7_by_28_sections {
    lassign [lindex [weights::cached_columns 1.0] 7] re im
    set s21 [lmap a $re b $im {list $a $b}]
    set mean [dict get [group_delay::variation [weights::frequencies] $s21] gd_mean_ps]
    set section [expr {sqrt(1.1e-9 * 450e-15)}]
    set cutoff [expr {1 / ($pi * $section)}]
    set total 0.0
    set count 0
    foreach f [weights::frequencies] {
        if {$f >= 1.5e9 - 1 && $f <= 4.5e9 + 1} {
            set total [expr {$total + 28 * $section * 1e12 / sqrt(1 - ($f / $cutoff) ** 2)}]
            incr count
        }
    }
    set expected [expr {$total / $count}]
    expect {[near $mean $expected 1.5]} "tap 7 reads $mean ps, expected $expected ps"
}

test line_model_averages_each_line {
    set model [weights::read_line_model [write_line_model $scratch/line_model/line_model_typical.tsv]]
    expect {[near [lindex [dict get $model c_base] 0] 450e-15 1e-20]} "c_base reads [lindex [dict get $model c_base] 0]"
    expect {[near [lindex [dict get $model c_collector] end] 450e-15 1e-20]} \
        "c_collector reads [lindex [dict get $model c_collector] end]"
    expect {[near [lindex [dict get $model g_base] 0] 0.0 1e-12]} "g_base reads [lindex [dict get $model g_base] 0]"
    expect {[llength [dict get $model h_in_re]] == 351} "[llength [dict get $model h_in_re]] frequencies"
}

test line_model_with_more_base_capacitance_is_slower {
    set model [weights::ideal_line_model]
    dict set model c_base [lmap value [dict get $model c_base] {expr {$value * 1.1}}]
    weights::set_line_models [dict create typical $model slow $model fast $model]
    lassign [lindex [weights::cached_columns 1.0] 7] re im
    set slow [dict get [group_delay::variation [weights::frequencies] [lmap a $re b $im {list $a $b}]] gd_mean_ps]
    weights::set_line_models [dict create typical $ideal slow $ideal fast $ideal]
    lassign [lindex [weights::cached_columns 1.0] 7] re im
    set plain [dict get [group_delay::variation [weights::frequencies] [lmap a $re b $im {list $a $b}]] gd_mean_ps]
    expect {[near [expr {$slow - $plain}] [expr {$plain / 2 * (sqrt(1.1) - 1)}] 1.0]} \
        "tap 7 moves by [expr {$slow - $plain}] ps with 10 % more base-line capacitance"
}

test garbled_line_model_fails {
    write_line_model $scratch/garbled_model/line_model_typical.tsv "3.000000e+09\t0.5\t0\t1\t0\t1\t0\t44O\t0\t460\t0\t460\t0\t440\t0" 171
    expect {[catch {weights::read_line_model $scratch/garbled_model/line_model_typical.tsv} message]} "table was accepted"
    expect {[string match "*line 173 is garbled*" $message]} "message \"$message\""
}

test short_line_model_fails {
    write_line_model $scratch/short_model/line_model_typical.tsv "" 351
    expect {[catch {weights::read_line_model $scratch/short_model/line_model_typical.tsv} message]} "table was accepted"
    expect {[string match "*350 frequencies, expected 351*" $message]} "message \"$message\""
}

test line_model_off_the_grid_fails {
    write_line_model $scratch/off_grid/line_model_typical.tsv "3.005000e+09\t0.5\t0\t1\t0\t1\t0\t440\t0\t460\t0\t460\t0\t440\t0" 171
    expect {[catch {weights::read_line_model $scratch/off_grid/line_model_typical.tsv} message]} "table was accepted"
    expect {[string match "*off the synthesis grid*" $message]} "message \"$message\""
}

test short_gain_table_fails {
    expect {[catch {weights::read_table [file join $cases short_gain.tsv]} message]} "table was accepted"
    expect {[string match "*31 codes, expected 32*" $message]} "message \"$message\""
}

test stale_codes_fail_the_report {
    foreach corner {typical slow fast} {
        write_table $scratch/compressed/tap_gain_$corner.tsv [compressed_table]
        write_line_model $scratch/compressed/line_model_$corner.tsv
    }
    expect_failure [run $weights_script --report --tables $scratch/compressed] {stale}
}

test report_without_table_fails {
    expect_failure [run $weights_script --report --tables $scratch/none] {no tap gain table}
}

test missing_corner_table_fails {
    foreach corner {typical fast} {
        write_table $scratch/two_corners/tap_gain_$corner.tsv $table
    }
    expect_failure [run $weights_script --report --tables $scratch/two_corners] {no tap gain table .*tap_gain_slow.tsv}
}

test garbled_corner_table_fails {
    foreach corner {typical slow fast} {
        write_table $scratch/garbled/tap_gain_$corner.tsv $table
    }
    replace_line $scratch/garbled/tap_gain_fast.tsv $scratch/garbled/tap_gain_fast.tsv 5 "0\t4\t0.2O\t0.0"
    expect_failure [run $weights_script --report --tables $scratch/garbled] {tap_gain_fast.tsv line 6 is garbled}
}

test equal_tables_read_as_one {
    set codes [codes_of {1 2 7 6 -3 -15 11 -7}]
    set figures [weights::assess $codes $tables a]
    lassign [weights::measure [weights::response $codes $table 1.0]] slope expected
    expect {[near [dict get $figures ripple] $expected 1e-9]} "worst ripple reads [dict get $figures ripple], expected $expected"
    expect {[near [dict get $figures slope_low] [dict get $figures slope] 1e-9]} "slope_low reads [dict get $figures slope_low]"
    expect {[near [dict get $figures slope_high] [dict get $figures slope] 1e-9]} "slope_high reads [dict get $figures slope_high]"
    expect {[dict get $figures slope_0949] < [dict get $figures slope] - 10} "slope_0949 reads [dict get $figures slope_0949]"
}

# Worst ripple with the bent table at the slow and at the fast corner, whose line models carry their own delay
foreach order {slow fast} {
    test worst_table_is_picked_$order {
        set codes [codes_of {1 2 7 6 -3 -15 11 -7}]
        set bent [compressed_table]
        set other [expr {"$order" eq "slow" ? "fast" : "slow"}]
        set mixed [dict create typical $table $order $bent $other $table]
        set figures [weights::assess $codes $mixed a]
        lassign [weights::measure [weights::response $codes $bent 1.0 $order]] slope expected
        expect {[near [dict get $figures ripple] $expected 1e-9]} "worst ripple reads [dict get $figures ripple], expected $expected"
        expect {[dict get $figures ripple] > [dict get $figures ripple_nominal] + 1.0} \
            "worst ripple [dict get $figures ripple] is not above the nominal [dict get $figures ripple_nominal]"
    }
}

test banner_names_no_build_path {
    set codes [codes_of {1 2 7 6 -3 -15 11 -7}]
    set figures [weights::assess $codes $tables a]
    foreach key {tau0 fitted_slope theta lsb_sensitivity} {
        dict set figures $key 0.0
    }
    weights::write_outputs [dict create a [list $codes $figures] b [list $codes $figures]] $scratch/out
    foreach path {benches/weights_range_a.spice rtl/weight_defaults.svh data/weights.tsv} {
        set handle [open $scratch/out/$path]
        set first [gets $handle]
        close $handle
        expect {[string match "* Generated by scripts/weights.tcl from data/tap_gain_typical.tsv, *" $first]} \
            "$path begins \"$first\""
        expect {[string first $scratch $first] < 0} "$path names the scratch folder"
    }
}

puts "16-tap weight synthesis"
weights::use_line ddl16
weights::set_line_models [dict create typical $ideal slow $ideal fast $ideal]

test word_packs_sixteen_taps_in_80_bits {
    set codes [codes_of {1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 -15}]
    set word [weights::word $codes]
    expect {$word eq "F8000000000000000001"} "word reads $word"
}

# A shunt keeps the voltage across it, so T = 1 + Gamma, and a lossless one reflects what it does not pass
test choke_passes_what_it_does_not_reflect {
    set omega [expr {2 * $pi * 1.5e9}]
    lassign [weights::choke_waves $omega 450e-15 0.0] t_re t_im r_re r_im
    expect {[near $t_re [expr {1 + $r_re}] 1e-12] && [near $t_im $r_im 1e-12]} "T reads $t_re + j$t_im, Gamma $r_re + j$r_im"
    expect {hypot($r_re, $r_im) > 0.08 && hypot($r_re, $r_im) < 0.16} "Gamma reads [expr {hypot($r_re, $r_im)}] at 1.5 GHz"
    set saved $weights::resistance
    set choke $weights::choke
    set weights::resistance 0.0
    dict set weights::choke resistance 0.0
    lassign [weights::choke_waves $omega 450e-15 0.0] t_re t_im r_re r_im
    set weights::resistance $saved
    set weights::choke $choke
    set power [expr {$t_re ** 2 + $t_im ** 2 + $r_re ** 2 + $r_im ** 2}]
    expect {[near $power 1.0 1e-9]} "lossless choke passes and reflects $power of the power"
}

# Tap 8 lies past the choke and loses |T|; tap 0 gains its echo, which ripples its delay
test choke_acts_on_the_columns {
    set choked [weights::cached_columns 1.0]
    set plain [weights::cached_columns 1.0 typical 1]
    set index [expr {150 - $weights::first_step}]
    lassign [weights::choke_waves [expr {2 * $pi * 1.5e9}] 450e-15 0.0] t_re t_im
    lassign [lindex $choked 8] re im
    lassign [lindex $plain 8] plain_re plain_im
    set ratio [expr {hypot([lindex $re $index], [lindex $im $index]) / hypot([lindex $plain_re $index], [lindex $plain_im $index])}]
    expect {[near $ratio [expr {hypot($t_re, $t_im)}] 1e-9]} "tap 8 passes $ratio of its plain column"
    lassign [lindex $choked 0] re im
    set delays [dict get [group_delay::variation [weights::frequencies] [lmap a $re b $im {list $a $b}]] gd_ripple_ps]
    expect {$delays > 1.0} "tap 0 ripples by only $delays ps with the choke's echo"
}

test sixteen_tap_outputs_name_their_own_files {
    set codes [codes_of {0 1 -2 3 -4 5 -6 7 -8 9 -10 11 -12 13 -14 15}]
    set figures [weights::assess $codes $tables a16]
    foreach key {tau0 fitted_slope theta lsb_sensitivity} {
        dict set figures $key 0.0
    }
    weights::write_outputs [dict create a16 [list $codes $figures] b16 [list $codes $figures]] $scratch/out16
    foreach path [weights::output_paths] {
        set handle [open $scratch/out16/$path]
        set first [gets $handle]
        set text [read $handle]
        close $handle
        expect {[string match "* Generated by scripts/weights.tcl from data/tap_gain16_typical.tsv, *" $first]} \
            "$path begins \"$first\""
    }
    expect {[weights::read_weights $scratch/out16/data/weights16.tsv] eq [dict create a16 $codes b16 $codes]} \
        "weights16.tsv reads back otherwise"
    set handle [open $scratch/out16/rtl/weight_defaults16.svh]
    set text [read $handle]
    close $handle
    expect {[regexp {localparam logic \[79:0\] WEIGHT16_RANGE_A = 80'h([0-9A-F]{20});} $text -> word]} "no Range A word in\n$text"
    expect {$word eq [weights::word $codes]} "Range A word reads $word"
    set handle [open $scratch/out16/benches/weights_range_b16.spice]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } joined
    expect {[regexp -line {^\.subckt weights_range_b16 (.*)$} $joined -> ports]} "no subckt line"
    expect {[llength $ports] == 82 && [lindex $ports 17] eq "SIGN15" && [lindex $ports end] eq "MAG63"} "ports read $ports"
}

puts "hb weight synthesis"
weights::use_line ddl_hb
set hb_table [weights::provisional_table]
set hb_tables [dict create typical $hb_table slow $hb_table fast $hb_table]
set hb_ideal [weights::ideal_line_model]
weights::set_line_models [dict create typical $hb_ideal slow $hb_ideal fast $hb_ideal]

test hb_grid_covers_its_band {
    set freqs [weights::frequencies]
    expect {[llength $freqs] == 361} "[llength $freqs] frequencies"
    expect {[near [lindex $freqs 0] 9.6e9 1.0] && [near [lindex $freqs end] 20.4e9 1.0]} \
        "grid runs from [lindex $freqs 0] to [lindex $freqs end] Hz"
    expect {$group_delay::band_low == 10e9 && $group_delay::band_high == 20e9 && $group_delay::span == 10e9} \
        "group delay band reads $group_delay::band_low to $group_delay::band_high Hz"
}

test hb_target_chirp_reads_100ps_over_10_to_20_ghz {
    set target [weights::target 70.0 100.0]
    set s21 [lmap re [lindex $target 0] im [lindex $target 1] {list $re $im}]
    set delay [group_delay::variation [weights::frequencies] $s21]
    expect {[near [dict get $delay gd_var_ps] 100.0 1.0]} "target chirp reads [dict get $delay gd_var_ps] ps"
    expect {[near [dict get $delay gd_mean_ps] 70.0 1.0]} "target chirp is centred on [dict get $delay gd_mean_ps] ps"
}

# Tap 7 lies 28 sections of 0.29 nH and 115 fF out and back from node 0
test hb_ideal_line_delays_tap_7_by_28_sections {
    lassign [lindex [weights::cached_columns 1.0] 7] re im
    set mean [dict get [group_delay::variation [weights::frequencies] [lmap a $re b $im {list $a $b}]] gd_mean_ps]
    set section [expr {sqrt(0.29e-9 * 115e-15)}]
    set cutoff [expr {1 / ($pi * $section)}]
    set total 0.0
    set count 0
    foreach f [weights::frequencies] {
        if {$f >= 10e9 - 1 && $f <= 20e9 + 1} {
            set total [expr {$total + 28 * $section * 1e12 / sqrt(1 - ($f / $cutoff) ** 2)}]
            incr count
        }
    }
    set expected [expr {$total / $count}]
    expect {[near $mean $expected 1.5]} "tap 7 reads $mean ps, expected $expected ps"
}

# Full scale is 25 ohm / (17 + 7.1 + 2.8 ohm) less the deselected pair's bleed
test hb_provisional_full_scale_gain {
    set gain [lindex [dict get $hb_table 1,15] 0]
    expect {[near $gain -0.90 0.02]} "full-scale gain reads $gain"
    set line_gain [lindex [dict get $table 1,15] 0]
    expect {[near $line_gain -1.79 0.02]} "the line's full-scale gain reads $line_gain"
}

# The set's slope rises with the delay scale, so the window ends are the scaled slopes
test hb_window_takes_the_delay_scales {
    set codes [codes_of {-5 -15 -7 12 -4 12 4 3}]
    set figures [weights::assess $codes $hb_tables h]
    set slopes [list [dict get $figures slope_0949] [dict get $figures slope] [dict get $figures slope_1049]]
    expect {[dict get $figures slope_low] == [tcl::mathfunc::min {*}$slopes]} \
        "slope_low reads [dict get $figures slope_low] against $slopes"
    expect {[dict get $figures slope_high] == [tcl::mathfunc::max {*}$slopes]} \
        "slope_high reads [dict get $figures slope_high] against $slopes"
    expect {[dict get $figures slope_low] < [dict get $figures slope] - 2} "slope_low reads [dict get $figures slope_low]"
    lassign [weights::measure [weights::response $codes $hb_table 1.049]] slope ripple
    expect {[dict get $figures ripple] >= $ripple} "worst ripple [dict get $figures ripple] is below $ripple at scale 1.049"
}

test hb_range_h_lands_in_its_window {
    lassign [weights::synthesize h $hb_tables] codes figures
    expect {[dict get $figures slope_error_pct] <= 5.0} "slope reads [dict get $figures slope] ps"
    expect {[dict get $figures slope_low] >= 85.0 && [dict get $figures slope_high] <= 115.0} \
        "slopes read [dict get $figures slope_low] to [dict get $figures slope_high] ps"
    expect {[dict get $figures ripple] < 10.0} "ripple reads [dict get $figures ripple] ps"
    expect {[dict get $figures sum_ratio] <= 0.2} "sum ratio reads [dict get $figures sum_ratio]"
}

test hb_outputs_name_their_own_files {
    set codes [codes_of {-5 -15 -7 12 -4 12 4 3}]
    set other [codes_of {3 11 13 -15 0 -7 -3 -2}]
    set figures [weights::assess $codes $hb_tables h]
    foreach key {tau0 fitted_slope theta lsb_sensitivity} {
        dict set figures $key 0.0
    }
    weights::write_outputs [dict create h [list $codes $figures] h2 [list $other $figures]] $scratch/out_hb
    set expected [list benches/weights_range_h.spice benches/weights_range_h2.spice rtl/weight_defaults_hb.svh \
        data/weights_hb.tsv]
    expect {[weights::output_paths] eq $expected} "paths read [weights::output_paths]"
    foreach path [weights::output_paths] {
        set handle [open $scratch/out_hb/$path]
        set first [gets $handle]
        close $handle
        expect {[string match "* Generated by scripts/weights.tcl from data/hb_tap_gain_typical.tsv, *" $first]} \
            "$path begins \"$first\""
    }
    expect {[weights::read_weights $scratch/out_hb/data/weights_hb.tsv] eq [dict create h $codes h2 $other]} \
        "weights_hb.tsv reads back otherwise"
    set handle [open $scratch/out_hb/rtl/weight_defaults_hb.svh]
    set text [read $handle]
    close $handle
    expect {[regexp {localparam logic \[39:0\] WEIGHT_HB_RANGE_H = 40'h([0-9A-F]{10});} $text -> word]} "no Range H word in\n$text"
    expect {$word eq [weights::word $codes]} "Range H word reads $word"
    expect {[regexp {localparam logic \[39:0\] WEIGHT_HB_RANGE_H2 = 40'h([0-9A-F]{10});} $text -> word]} "no Range H2 word in\n$text"
    expect {$word eq [weights::word $other]} "Range H2 word reads $word"
}

test hb_provisional_tables_read_back_and_mark_the_outputs {
    set result [run $weights_script --provisional --line ddl_hb --out $scratch/provisional_hb]
    expect {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result errors]"
    set read [weights::read_tables $scratch/provisional_hb/data]
    foreach code {0,0 0,7 1,15} {
        set gain [lindex [dict get $read slow $code] 0]
        expect {[near $gain [lindex [dict get $hb_table $code] 0] 1e-6]} "slow gain of $code reads $gain"
    }
    set model [weights::line_model fast]
    expect {[near [lindex [dict get $model c_base] 0] 115e-15 1e-20]} "c_base reads [lindex [dict get $model c_base] 0]"
    expect {[llength [dict get $model h_out_re]] == 361} "[llength [dict get $model h_out_re]] frequencies"
    set codes [codes_of {-5 -15 -7 12 -4 12 4 3}]
    set figures [weights::assess $codes $hb_tables h]
    foreach key {tau0 fitted_slope theta lsb_sensitivity} {
        dict set figures $key 0.0
    }
    weights::write_outputs [dict create h [list $codes $figures] h2 [list $codes $figures]] $scratch/provisional_hb
    set handle [open $scratch/provisional_hb/rtl/weight_defaults_hb.svh]
    set first [gets $handle]
    close $handle
    expect {[string match "*from provisional tables, not simulated. Do not commit." $first]} "defaults begin \"$first\""
    weights::use_line ddl_hb
    weights::set_line_models [dict create typical $hb_ideal slow $hb_ideal fast $hb_ideal]
}

test hb_provisional_tables_stay_out_of_data {
    expect_failure [run $weights_script --provisional --line ddl_hb --out $root] {never go into data}
}

test hb_line_without_tables_fails {
    expect_failure [run $weights_script --write --line ddl_hb --tables $scratch/none --out $scratch/none_out] \
        {no tap gain table .*hb_tap_gain_typical.tsv}
}

test line_model_on_the_line_grid_fails_for_hb {
    weights::use_line ddl
    set path [write_line_model $scratch/line_grid/hb_line_model_typical.tsv]
    weights::use_line ddl_hb
    weights::set_line_models [dict create typical $hb_ideal slow $hb_ideal fast $hb_ideal]
    expect {[catch {weights::read_line_model $path} message]} "table was accepted"
    expect {[string match "*off the synthesis grid*" $message]} "message \"$message\""
}

# Write a line_model sweep in the wrdata form on the synthesis grid
proc write_line_model_sweep {path} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "frequency h_in_re h_in_im h_out_re h_out_im h_tap_re h_tap_im c_tap_base_ff g_tap_base_ms c_tap_collector_ff\
        g_tap_collector_ms c_odd_base_ff g_odd_base_ms c_odd_collector_ff g_odd_collector_ms"
    foreach f [weights::frequencies] {
        puts $handle [format "%.7e 0.5 0.0 2.4 0.0 1.0 0.0 100.0 0.1 110.0 0.0 130.0 -0.1 120.0 0.0" $f]
    }
    close $handle
}

test line_model_table_names_the_hb_reference {
    set script [file join $root scripts line_model_table.tcl]
    write_line_model_sweep $scratch/line_model_hb/typical/line_model.dat
    set out $scratch/hb_model/line_model_hb_typical.tsv
    set result [run $script --reference 15e9 $scratch/line_model_hb/typical $out]
    expect {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result errors]"
    set handle [open $out]
    set text [read $handle]
    close $handle
    expect {[string first "over its value at 15 GHz," $text] > 0} "header names no 15 GHz"
    set model [weights::read_line_model $out]
    expect {[llength [dict get $model c_base]] == 361} "[llength [dict get $model c_base]] frequencies"
    expect {[near [lindex [dict get $model c_base] 0] 115e-15 1e-20]} "c_base reads [lindex [dict get $model c_base] 0]"
    set result [run $script $scratch/line_model_hb/typical $scratch/hb_model/plain.tsv]
    set handle [open $scratch/hb_model/plain.tsv]
    set text [read $handle]
    close $handle
    expect {[string first "over its value at 3 GHz," $text] > 0} "header without --reference names no 3 GHz"
    expect_failure [run $script --reference 15 GHz $scratch/line_model_hb/typical $out] {usage}
    expect_failure [run $script --reference fifteen $scratch/line_model_hb/typical $out] {needs a frequency}
}

weights::use_line ddl
weights::set_line_models [dict create typical $ideal slow $ideal fast $ideal]

puts "model fits and records"
source [file join $root scripts model_records.tcl]

test code_table_recovers_bits_and_bend {
    set fit_p {-0.0002 0.0029 0.0058 0.0116 0.0232}
    set fit_n {0.0003 -0.0030 -0.0057 -0.0117 -0.0231}
    set bend 0.08
    set gains_p [lmap mag [lsearch -all [lrepeat 16 x] x] {model_fit::evaluate $fit_p $bend $mag}]
    set gains_n [lmap mag [lsearch -all [lrepeat 16 x] x] {model_fit::evaluate $fit_n $bend $mag}]
    lassign [model_fit::code_table $gains_p $gains_n] got_p got_n got_bend worst
    expect {$worst < 1e-4} "worst error [expr {100 * $worst}] % of full scale"
    expect {[near $got_bend $bend 0.01]} "bend reads $got_bend, expected $bend"
    foreach got [concat $got_p $got_n] want [concat $fit_p $fit_n] {
        expect {[near $got $want 2e-5]} "bit term reads $got, expected $want"
    }
}

test code_table_refuses_short_table {
    expect {[catch {model_fit::code_table [lrepeat 15 0.01] [lrepeat 16 0.01]}]} "took 15 gains"
}

test lag_splits_gain_and_time {
    set omega [expr {2 * $pi * 3e9}]
    foreach gain {-2.5 0.04} {
        set value [model_fit::cdiv [list $gain 0.0] [list 1.0 [expr {$omega * 3e-12}]]]
        lassign [model_fit::lag $value $omega] got_gain got_tau clamped
        expect {[near $got_gain $gain [expr {1e-9 * abs($gain)}]]} "gain reads $got_gain, expected $gain"
        expect {[near $got_tau 3e-12 1e-18]} "tau reads $got_tau, expected 3 ps"
        expect {!$clamped} "a lag was clamped"
    }
    set lead [model_fit::cmul {2.0 0.0} [list 1.0 [expr {$omega * 3e-12}]]]
    lassign [model_fit::lag $lead $omega] got_gain got_tau clamped
    expect {$clamped && $got_tau == 0.0} "a lead was not clamped to zero"
}

test tanh_gain_small_and_compressed {
    expect {[near [model_fit::tanh_gain 0.1] [expr {1 - 0.01 / 4}] 1e-4]} "gain at 0.1 reads [model_fit::tanh_gain 0.1]"
    set ratio [model_fit::tanh_p1db_ratio]
    expect {[near [model_fit::tanh_gain $ratio] [expr {10 ** (-0.05)}] 1e-9]} "ratio $ratio is not the 1 dB point"
    expect {$ratio > 0.5 && $ratio < 1.5} "ratio $ratio is out of range"
}

test p1db_of_a_known_tanh {
    set v_sat 0.08
    set levels {}
    set gains {}
    foreach amplitude {0.005 0.02 0.04 0.05 0.055 0.06 0.065 0.07 0.08 0.1} {
        lappend levels [expr {20 * log10($amplitude)}]
        lappend gains [expr {20 * log10([model_fit::tanh_gain [expr {$amplitude / $v_sat}]])}]
    }
    set found [expr {10 ** ([model_fit::p1db $levels $gains] / 20.0)}]
    set expected [expr {$v_sat * [model_fit::tanh_p1db_ratio]}]
    expect {abs($found / $expected - 1) < 0.01} "1 dB point reads $found V, expected $expected V"
    expect {[catch {model_fit::p1db [lrange $levels 0 3] [lrange $gains 0 3]}]} "found a 1 dB point below it"
}

# Samples of a linear chirp from f0 at rate, starting at t0
proc chirp_samples {f0 rate t0 stop step} {
    global pi
    set times {}
    set values {}
    for {set t 0.0} {$t < $stop} {set t [expr {$t + $step}]} {
        set x [expr {$t - $t0}]
        lappend times $t
        lappend values [expr {$x < 0 ? 0.0 : sin(2 * $pi * ($f0 * $x + 0.5 * $rate * $x * $x))}]
    }
    return [list $times $values]
}

test chirp_delay_of_a_shifted_copy {
    set rate 1.5e17
    lassign [chirp_samples 1.5e9 $rate 1e-9 7e-9 2e-12] times input
    lassign [chirp_samples 1.5e9 $rate 1.3e-9 7e-9 2e-12] - output
    set input_points [instantaneous_frequency $times $input 1e-9]
    set output_points [instantaneous_frequency $times $output 1e-9]
    foreach f {1.8e9 2.0e9 2.2e9} {
        set delay [expr {[time_at $output_points $f] - [time_at $input_points $f]}]
        expect {[near $delay 300e-12 2e-12]} "delay at $f Hz reads $delay s, expected 300 ps"
        set expected_time [expr {1e-9 + ($f - 1.5e9) / $rate}]
        expect {[near [time_at $input_points $f] $expected_time 5e-12]} "input reaches $f Hz at [time_at $input_points $f] s"
    }
    expect {[catch {time_at $input_points 5e9}]} "found a frequency that the chirp never reaches"
}

test chirp_file_garbled_or_short {
    set handle [open $scratch/chirp_short.dat w]
    puts $handle "time v(src) v(load)\n0 0 0\n1e-12 0.1 0.0"
    close $handle
    expect {[catch {read_columns $scratch/chirp_short.dat}]} "read a truncated chirp"
    set handle [open $scratch/chirp_bad.dat w]
    puts $handle "time v(src) v(load)"
    for {set i 0} {$i < 2000} {incr i} {
        puts $handle [expr {$i == 1500 ? "1e-9 nan 0" : "[expr {$i * 1e-12}] 0.1 0.2"}]
    }
    close $handle
    expect {[catch {read_columns $scratch/chirp_bad.dat}]} "read a chirp with nan in it"
    set handle [open $scratch/chirp_good.dat w]
    puts $handle "time v(src) v(load)"
    for {set i 0} {$i < 2000} {incr i} {
        puts $handle "[expr {$i * 1e-12}] 0.1 0.2"
    }
    close $handle
    lassign [read_columns $scratch/chirp_good.dat] times first second
    expect {[llength $times] == 2000 && [lindex $second end] == 0.2} "read [llength $times] rows of a good chirp"
}

# Loop gains A0 / (1 + s/p)^n in the wrdata form of the bias bench, T read through the voltage injection alone
set loop_probe_script [file join $root scripts loop_probe.tcl]
proc write_loop_gain {path gain poles {pole 1e6}} {
    global pi
    set handle [open $path w]
    for {set i 0} {$i <= 140} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 20.0)}]
        set magnitude [expr {$gain / pow(1.0 + ($f / $pole) ** 2, $poles / 2.0)}]
        set phase [expr {-$poles * atan($f / $pole)}]
        puts $handle "$f [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}] $f 1e12 0"
    }
    close $handle
}

test three_pole_loop_margins {
    write_loop_gain $scratch/loop3.dat 2.0 3
    set result [run $loop_probe_script margins $scratch/loop3.dat]
    expect {[dict get $result status] == 0} "exit status [dict get $result status]: [dict get $result errors]"
    set values [figures [dict get $result output]]
    set phase_margin [dict get $values vbb_loop_phase_margin_deg]
    set gain_margin [dict get $values vbb_loop_gain_margin_db]
    expect {[near $phase_margin 67.6 0.5]} "phase margin reads $phase_margin, not 67.6"
    expect {[near $gain_margin 12.04 0.1]} "gain margin reads $gain_margin, not 12.04"
}

test two_pole_loop_reads_gain_margin_at_largest_lag {
    write_loop_gain $scratch/loop2.dat 100.0 2
    set result [run $loop_probe_script margins $scratch/loop2.dat]
    set values [figures [dict get $result output]]
    set gain_margin [dict get $values vbb_loop_gain_margin_db]
    expect {[near [dict get $values vbb_loop_phase_margin_deg] 11.5 0.5]} "phase margin of a two-pole loop"
    expect {$gain_margin > 60.0} "gain margin at the largest lag reads $gain_margin"
    expect {[string match "*never reaches -180*" [dict get $result output]]} "no reason printed"
}

test loop_gain_above_0_db_throughout_reads_no_phase_margin {
    write_loop_gain $scratch/loop_high.dat 1e9 1
    set result [run $loop_probe_script margins $scratch/loop_high.dat]
    expect {[dict get [figures [dict get $result output]] vbb_loop_phase_margin_deg] == 0.0} "phase margin not 0"
    expect {[string match "*still above 0 dB*" [dict get $result output]]} "no reason printed"
}

test loop_gain_below_0_db_reads_no_phase_margin {
    write_loop_gain $scratch/loop_low.dat 0.5 1
    set result [run $loop_probe_script margins $scratch/loop_low.dat]
    expect {[dict get [figures [dict get $result output]] vbb_loop_phase_margin_deg] == 0.0} "phase margin not 0"
    expect {[string match "*does not hold VBB*" [dict get $result output]]} "no reason printed"
}

puts "peak decay near cut-off"

# Run the peak decay measurement on three tanks whose shunt resistances are given, with text mapped in the netlist
proc run_peak_decay {name shunts {netlist_map {}}} {
    global root cases scratch
    set handle [open [file join $cases peak_decay_tanks.spice]]
    set netlist [string map $netlist_map [read $handle]]
    close $handle
    set deck [file join $scratch $name.sp]
    set handle [open $deck w]
    puts $handle "peak decay test: $name"
    puts $handle ".param rshunt_a=[lindex $shunts 0] rshunt_b=[lindex $shunts 1] rshunt_f=[lindex $shunts 2]"
    puts $handle $netlist
    puts $handle ".control"
    foreach set {a b f} {
        puts $handle "set probe_$set = ${set}_node"
    }
    puts $handle ".include [file join $root benches peak_decay.spice]"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    set status [catch {exec ngspice -b $deck 2>@1} output]
    expect {$status == 0} "ngspice failed on $name: $output"
    return $output
}

# Decay of a tank with a shunt resistance, 2C/G of group delay at resonance, in dB/ns
proc tank_decay {rshunt} {
    set conductance [expr {1.0 / $rshunt + 1.0 / 100e3}]
    return [expr {20.0 * log10(exp(1.0)) * $conductance / (2.0 * 118e-15) / 1e9}]
}

proc set_decays {output} {
    lmap {- value} [regexp -all -line -inline {^code set \d: .* decay (\S+) dB/ns$} $output] {set value}
}

test tanks_read_their_decay_and_sign {
    set shunts {2e3 4e4 -3e3}
    set output [run_peak_decay tanks $shunts]
    set decays [set_decays $output]
    expect {[llength $decays] == 3} "read [llength $decays] code sets"
    foreach decay $decays rshunt $shunts {
        set expected [tank_decay $rshunt]
        expect {[near $decay $expected [expr {0.03 * abs($expected)}]]} "decay of the $rshunt ohm tank reads $decay, not $expected"
    }
    set worst [dict get [figures $output] decay_db_per_ns]
    expect {[near $worst [tank_decay -3e3] 0.3]} "worst decay reads $worst"
}

# Poles 1 MHz from the axis on either side, half a step of the sweep
test sharp_poles_keep_their_sign {
    set output [run_peak_decay sharp {2e3 -8.7e4 -1.17e5}]
    lassign [set_decays $output] - unstable stable
    expect {$unstable < 0} "a pole in the right half plane reads $unstable"
    expect {$stable > 0 && $stable < 1.5} "a stable pole 1 MHz from the axis reads $stable"
}

foreach order {first last} shunts {{4e3 2e3 2e3} {2e3 2e3 4e3}} {
    test "slowest_decay_taken_from_the_$order\_set" {
        set worst [dict get [figures [run_peak_decay order_$order $shunts]] decay_db_per_ns]
        expect {[near $worst [tank_decay 4e3] 0.2]} "worst decay reads $worst, not [tank_decay 4e3]"
    }
}

test missing_probe_node_prints_no_figure {
    set output [run_peak_decay missing_node {2e3 2e3 2e3} {"if_probe 0 f_node" "if_probe 0 f_lost"}]
    expect {![dict exists [figures $output] decay_db_per_ns]} "printed a figure"
    expect {[string match "*2 of 3 code sets measured*" $output]} "no count of the measured sets"
}

finish
