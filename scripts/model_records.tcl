# Model records

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]

set pi [expr {acos(-1.0)}]

# Stepped-tone levels, available power in dBm, one level each 4 ns
set power_levels {-30 -24 -20 -17 -15 -13 -11 -9 -7 -5}
set record_frequencies {1.5e9 2.0e9 2.5e9 3.0e9 3.5e9 4.0e9 4.5e9}
set check_frequencies {1.5e9 3.0e9 4.5e9}

# Chirp: 1.5 to 4.5 GHz in 20 ns, 1 ns raised-cosine ends, -25 dBm available
set chirp_start 1.5e9
set chirp_stop 4.5e9
set chirp_ns 20.0
set chirp_delay_ns 1.0
set chirp_ramp_ns 1.0
set chirp_dbm -25
set chirp_low 1.7e9
set chirp_high 4.3e9

proc emf_amplitude {dbm} {
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * 10 ** ($dbm / 10.0))}]
}

# Stimulus that replaces the bench sweep: a 30 ps edge filter, then 50 ohm
proc source_text {expression} {
    return "bsource emf 0 v = $expression
rslew emf slewed 1k
cslew slewed 0 13.6f
ebuffer drive 0 slewed 0 1
rsource drive src 50
rload load 0 50
"
}

# Stepped tone at one frequency through the model line
proc compression_stimulus {frequency} {
    global power_levels
    set terms {}
    set step 0
    foreach dbm $power_levels {
        lappend terms "(time >= [expr {4 * $step}]n && time < [expr {4 * ($step + 1)}]n) * [format %.6f [emf_amplitude $dbm]]"
        incr step
    }
    set text "* Stepped tone at [expr {$frequency / 1e9}] GHz\n"
    append text [source_text "sin(2*pi*$frequency*time) * ([join $terms { + }])"]
    set stop [expr {4 * [llength $power_levels]}]
    append text ".option method=trap reltol=1e-3\n.save v(load)\n.control\nset num_threads=1\n"
    append text "tran 8p ${stop}n 0 8p\nlinearize v(load)\n"
    for {set step 0} {$step < [llength $power_levels]} {incr step} {
        set from [expr {4 * $step + 2}]
        set to [expr {4 * $step + 4}]
        append text "let window = (time ge ${from}e-9) * (time lt ${to}e-9)\n"
        append text "let inphase = mean(v(load)*cos(2*pi*$frequency*time)*window)/mean(window)\n"
        append text "let quadrature = mean(v(load)*sin(2*pi*$frequency*time)*window)/mean(window)\n"
        append text "let value = 2*sqrt(inphase^2 + quadrature^2)\necho \"amplitude_$step = \$&value\"\n"
    }
    append text ".endc\n"
    return $text
}

# Input 1 dB compression against frequency, Range A, on the model cells or the transistors
#
# The transistor line takes minutes a frequency, so it runs at the band edges and the centre only.
proc record_compression {out view} {
    global power_levels record_frequencies check_frequencies
    if {$view eq "model"} {
        set frequencies $record_frequencies
        set cells $::env(MODEL_CELLS)
        set suffix ""
    } else {
        set frequencies $check_frequencies
        set cells $::env(TRANSISTOR_CELLS)
        set suffix _transistors
    }
    set rows {}
    set worst {}
    foreach frequency $frequencies {
        set name compression_[format %.0f [expr {$frequency / 1e8}]]$suffix
        set stimulus [file join $::env(SIGNOFF_DIR) $name.spice]
        write_text $stimulus [compression_stimulus $frequency]
        set folder [run_spice $name [line_deck line_a $cells $stimulus]]
        set figures [read_figures [file join $folder $name.log]]
        set gains {}
        for {set step 0} {$step < [llength $power_levels]} {incr step} {
            set amplitude [figure $figures amplitude_$step]
            if {$amplitude <= 0} {
                fail "$name has no output at step $step"
            }
            set power [expr {10 * log10($amplitude ** 2 / (2 * 50) * 1000)}]
            lappend gains [expr {$power - [lindex $power_levels $step]}]
        }
        set p1db [model_fit::p1db $power_levels $gains]
        lappend rows [list $frequency [lindex $gains 0] $p1db]
        puts [format "input_p1db_%s%s_dbm = %.3f" [format %.1fg [expr {$frequency / 1e9}]] $suffix $p1db]
        if {$worst eq "" || $p1db < [lindex $worst 1]} {
            set worst [list $frequency $p1db]
        }
    }

    set text "frequency_hz small_signal_gain_db input_p1db_dbm\n"
    foreach row $rows {
        append text [format "%.6e %.4f %.4f\n" {*}$row]
    }
    set path [file join $out compression_band$suffix.dat]
    write_text $path $text
    say "wrote $path"
    puts [format "input_p1db_band_min%s_dbm = %.3f" $suffix [lindex $worst 1]]
    puts [format "input_p1db_band_min%s_ghz = %.2f" $suffix [expr {[lindex $worst 0] / 1e9}]]
}

# Linear chirp through the model line, both ports written out
proc chirp_stimulus {} {
    global chirp_start chirp_stop chirp_ns chirp_delay_ns chirp_ramp_ns chirp_dbm
    set rate [expr {($chirp_stop - $chirp_start) / ($chirp_ns * 1e-9)}]
    set t "(time - ${chirp_delay_ns}n)"
    set rise "(0.5 - 0.5*cos(pi*min(max($t/${chirp_ramp_ns}n, 0), 1)))"
    set fall "(0.5 - 0.5*cos(pi*min(max((${chirp_ns}n - $t)/${chirp_ramp_ns}n, 0), 1)))"
    set phase "2*pi*($chirp_start*$t + [expr {0.5 * $rate}]*$t*$t)"
    set amplitude [format %.6f [emf_amplitude $chirp_dbm]]
    set stop [expr {$chirp_delay_ns + $chirp_ns + 3.0}]
    set text "* Linear chirp [expr {$chirp_start / 1e9}] to [expr {$chirp_stop / 1e9}] GHz in $chirp_ns ns\n"
    append text [source_text "$amplitude * $rise * $fall * sin($phase)"]
    append text ".option method=trap reltol=1e-4\n.save v(src) v(load)\n.control\nset num_threads=1\n"
    append text "tran 2p ${stop}n 0 2p\nlinearize v(src) v(load)\n"
    append text "set wr_singlescale\nset wr_vecnames\noption numdgt=9\nwrdata chirp.dat v(src) v(load)\n.endc\n"
    return $text
}

# Read time and two columns from wrdata, thousands of rows for a chirp
proc read_columns {path} {
    set times {}
    set first {}
    set second {}
    foreach row [group_delay::read_columns $path {time v(src) v(load)} 1000] {
        lassign $row time a b
        lappend times $time
        lappend first $a
        lappend second $b
    }
    return [list $times $first $second]
}

# Instantaneous frequency from rising zero crossings, each point averaged over span seconds
#
# Each rising crossing adds one period, so the frequency over a window is its
# count of periods over its duration, placed at its middle. Rising crossings
# alone are taken because an offset moves rising and falling ones apart.
proc instantaneous_frequency {times values span} {
    set crossings {}
    set mean 0.0
    foreach value $values {
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / [llength $values]}]
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $mean}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$value - $mean}]
        if {$previous < 0 && $value >= 0} {
            lappend crossings [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $value)}]
        }
        set previous_time $time
        set previous $value
    }
    set points {}
    set count [llength $crossings]
    set last 0
    for {set i 0} {$i < $count} {incr i} {
        set start [lindex $crossings $i]
        while {$last < $count - 1 && [lindex $crossings [expr {$last + 1}]] - $start <= $span} {
            incr last
        }
        if {$last <= $i} {
            set last $i
            continue
        }
        set stop [lindex $crossings $last]
        if {$stop - $start < 0.5 * $span} {
            continue
        }
        lappend points [list [expr {0.5 * ($start + $stop)}] [expr {($last - $i) / ($stop - $start)}]]
    }
    return $points
}

# Time at which a rising frequency curve first reaches f, by linear interpolation
proc time_at {points f} {
    set previous {}
    foreach point $points {
        lassign $point time value
        if {$previous ne ""} {
            lassign $previous t0 f0
            if {$f0 < $f && $value >= $f} {
                return [expr {$t0 + ($time - $t0) * ($f - $f0) / ($value - $f0)}]
            }
        }
        set previous $point
    }
    error "frequency [format %.4g $f] Hz is never reached"
}

# Value of a sampled curve at x, by linear interpolation
proc interpolate {xs ys x} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x >= $x0 && $x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "[format %.4g $x] is outside the curve"
}

# Least-squares slope of y against x
proc slope {xs ys} {
    set n [llength $xs]
    set mx 0.0
    set my 0.0
    foreach x $xs y $ys {
        set mx [expr {$mx + $x / $n}]
        set my [expr {$my + $y / $n}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    return [expr {$sxy / $sxx}]
}

# Chirp delay against the .ac group delay, for one range
proc record_chirp {out range} {
    global chirp_low chirp_high
    set bench line_$range

    # Group delay of the same model line from its S-parameter sweep
    set sweep_path [file join $::env(SIGNOFF_DIR) model_sweep.spice]
    write_text $sweep_path [model_sweep]
    lassign [run_line ac_$range [line_deck $bench $::env(MODEL_CELLS) $sweep_path]] sweep delay
    set ac_freqs [dict get $sweep freq]
    set ac_delay [dict get $delay delay]

    # Chirp through the line, then the crossing times of each frequency
    set stimulus [file join $::env(SIGNOFF_DIR) chirp_$range.spice]
    write_text $stimulus [chirp_stimulus]
    set folder [run_spice chirp_$range [line_deck $bench $::env(MODEL_CELLS) $stimulus]]
    lassign [read_columns [file join $folder chirp.dat]] times input output
    set input_points [instantaneous_frequency $times $input 1e-9]
    set output_points [instantaneous_frequency $times $output 1e-9]

    set text "frequency_hz time_in_ns time_out_ns delay_chirp_ps delay_ac_ps\n"
    set freqs {}
    set chirp {}
    set ac {}
    for {set f $chirp_low} {$f <= $chirp_high + 1.0} {set f [expr {$f + 20e6}]} {
        set t_in [time_at $input_points $f]
        set t_out [time_at $output_points $f]
        set tau [expr {($t_out - $t_in) * 1e12}]
        set tau_ac [expr {[interpolate $ac_freqs $ac_delay $f] * 1e12}]
        lappend freqs $f
        lappend chirp $tau
        lappend ac $tau_ac
        append text [format "%.6e %.4f %.4f %.4f %.4f\n" $f [expr {$t_in * 1e9}] [expr {$t_out * 1e9}] $tau $tau_ac]
    }
    set path [file join $out chirp_$range.dat]
    write_text $path $text
    say "wrote $path"

    # Slopes over the inner band, scaled to the 3 GHz span, and the rms difference
    set span [expr {3.0e9}]
    set squares 0.0
    set offset 0.0
    foreach a $chirp b $ac {
        set offset [expr {$offset + ($a - $b) / [llength $chirp]}]
    }
    foreach a $chirp b $ac {
        set squares [expr {$squares + ($a - $b - $offset) ** 2}]
    }
    puts [format "chirp_inner_var_%s_ps = %.3f" $range [expr {[slope $freqs $chirp] * $span}]]
    puts [format "ac_inner_var_%s_ps = %.3f" $range [expr {[slope $freqs $ac] * $span}]]
    puts [format "chirp_ac_offset_%s_ps = %.3f" $range $offset]
    puts [format "chirp_ac_rms_%s_ps = %.3f" $range [expr {sqrt($squares / [llength $chirp])}]]
    puts [format "ac_gd_var_%s_ps = %.3f" $range [dict get $delay gd_var_ps]]
}

# Check the arguments and the model run, then make one record
proc records_main {arguments} {
    global env
    if {[llength $arguments] != 3 || [lsearch -exact {compression compression-transistors chirp} [lindex $arguments 0]] < 0} {
        fail "usage: tclsh scripts/model_records.tcl compression|compression-transistors|chirp MODEL_RUN_FOLDER OUT_FOLDER"
    }
    lassign $arguments record run out
    set run [file normalize $run]
    set out [file normalize $out]
    foreach file {header.spice model_cells.spice cells.spice} {
        if {![file isfile [file join $run $file]]} {
            fail "no $file in $run; run the model bench at typical first"
        }
    }
    set env(SIGNOFF_HEADER) [file join $run header.spice]
    set env(MODEL_CELLS) [file join $run model_cells.spice]
    set env(TRANSISTOR_CELLS) [file join $run cells.spice]
    set env(SIGNOFF_DIR) [file join $out work_$record]
    file mkdir $env(SIGNOFF_DIR)

    if {$record eq "compression"} {
        record_compression $out model
    } elseif {$record eq "compression-transistors"} {
        record_compression $out transistors
    } else {
        record_chirp $out a
        record_chirp $out b
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    records_main $argv
}
