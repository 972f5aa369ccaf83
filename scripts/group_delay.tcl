# Group delay of an S-parameter sweep

namespace eval group_delay {
    variable band_low 1.5e9
    variable band_high 4.5e9
    variable span 3.0e9
    variable min_points 31
    variable header {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2}
    variable pi [expr {acos(-1.0)}]
}

# Read a whitespace table whose first line is an exact header
proc group_delay::read_columns {path header {min_rows 2} {what file}} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    if {![file isfile $path]} {
        error "no $what $path"
    }
    set handle [open $path]
    set text [string trimright [read $handle]]
    close $handle
    if {$text eq ""} {
        error "$what $path is empty"
    }

    set lines [split $text \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $header} {
        error "$what $path has header \"[join $names]\", expected \"$header\""
    }

    set width [llength $header]
    set rows {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$what $path line $row has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![regexp $number $field] || !(abs(double($field)) < 1e300)} {
                error "$what $path line $row has a bad number \"$field\""
            }
        }
        set values [lmap field $fields {expr {double($field)}}]
        if {[llength $rows] && !([lindex $values 0] > [lindex $rows end 0])} {
            error "$what $path line $row: [lindex $header 0] is not rising"
        }
        lappend rows $values
    }
    if {[llength $rows] < $min_rows} {
        error "$what $path has [llength $rows] rows, at least $min_rows are needed"
    }
    return $rows
}

# Read an ngspice wrdata file (wr_singlescale, wr_vecnames) of a two-port sweep
proc group_delay::read_sweep {path} {
    variable header

    set rows [read_columns $path $header 1 "sweep file"]
    set columns {freq s11 s21 s12 s22}
    foreach column $columns {
        set sweep($column) {}
    }
    foreach fields $rows {
        lappend sweep(freq) [lindex $fields 0]
        foreach column {s11 s21 s12 s22} first {1 3 5 7} {
            lappend sweep($column) [list [lindex $fields $first] [lindex $fields [expr {$first + 1}]]]
        }
    }

    set result {}
    foreach column $columns {
        dict set result $column $sweep($column)
    }
    check_frequencies [dict get $result freq]
    return $result
}

# Check that a frequency list rises and covers the band
proc group_delay::check_frequencies {freqs} {
    variable band_low
    variable band_high
    variable min_points

    foreach f [lrange $freqs 1 end] previous [lrange $freqs 0 end-1] {
        if {!($f > $previous)} {
            error "frequency is not rising at [format %.6g $f] Hz (after [format %.6g $previous] Hz)"
        }
    }

    # Allow a part in 1e9 at the band edges for printed frequencies
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$first > $band_low * (1 + 1e-9) || $last < $band_high * (1 - 1e-9)} {
        error [format "sweep covers %.4g to %.4g GHz, not the band %.4g to %.4g GHz (truncated)" \
            [expr {$first / 1e9}] [expr {$last / 1e9}] [expr {$band_low / 1e9}] [expr {$band_high / 1e9}]]
    }
    set inside [llength [band_indices $freqs]]
    if {$inside < $min_points} {
        error "sweep has $inside points in the band, at least $min_points are needed"
    }
}

# List the indices of the points inside the band
proc group_delay::band_indices {freqs} {
    variable band_low
    variable band_high

    set indices {}
    set i 0
    foreach f $freqs {
        if {$f >= $band_low * (1 - 1e-9) && $f <= $band_high * (1 + 1e-9)} {
            lappend indices $i
        }
        incr i
    }
    return $indices
}

# Group delay, its fitted line, the variation and the ripple
#
# The variation is the least-squares slope over the band times the span, and
# the ripple is the rms residual about that line. The weight synthesis uses
# this procedure too, so the two always agree.
proc group_delay::variation {freqs s21} {
    variable span
    variable pi

    check_frequencies $freqs
    set count [llength $freqs]
    if {[llength $s21] != $count} {
        error "S21 has [llength $s21] points against $count frequencies"
    }

    # Unwrap the phase, flagging any step beyond pi/2
    set phase {}
    set previous {}
    set unwrapped 0.0
    foreach point $s21 f $freqs {
        lassign $point re im
        if {$re == 0.0 && $im == 0.0} {
            error [format "S21 is zero at %.4g GHz, its phase is undefined" [expr {$f / 1e9}]]
        }
        set angle [expr {atan2($im, $re)}]
        if {[llength $phase]} {
            set step [expr {$angle - $previous}]
            set step [expr {$step - 2 * $pi * round($step / (2 * $pi))}]
            if {abs($step) > $pi / 2} {
                error [format "phase of S21 steps by %.2f rad at %.4g GHz (sign flip)" \
                    $step [expr {$f / 1e9}]]
            }
            set unwrapped [expr {$unwrapped + $step}]
        } else {
            set unwrapped $angle
        }
        lappend phase $unwrapped
        set previous $angle
    }

    # Differentiate, central inside and one-sided at the sweep ends
    set below [concat [lrange $phase 0 0] [lrange $phase 0 end-1]]
    set above [concat [lrange $phase 1 end] [lrange $phase end end]]
    set f_below [concat [lrange $freqs 0 0] [lrange $freqs 0 end-1]]
    set f_above [concat [lrange $freqs 1 end] [lrange $freqs end end]]
    set delay [lmap p0 $below p1 $above f0 $f_below f1 $f_above {
        expr {-($p1 - $p0) / (2 * $pi * ($f1 - $f0))}
    }]

    # Fit a line over the band
    set indices [band_indices $freqs]
    set first [lindex $indices 0]
    set last [lindex $indices end]
    set band_freqs [lrange $freqs $first $last]
    set band_delay [lrange $delay $first $last]
    set n [llength $band_freqs]
    set centre 0.0
    set mean 0.0
    set negative 0
    foreach f $band_freqs tau $band_delay {
        set centre [expr {$centre + $f}]
        set mean [expr {$mean + $tau}]
        if {$tau < 0} {
            incr negative
        }
    }
    set centre [expr {$centre / $n}]
    set mean [expr {$mean / $n}]
    if {2 * $negative > $n} {
        error "group delay is negative at $negative of $n points in the band (sign flip or conjugated sweep)"
    }
    set sxx 0.0
    set sxy 0.0
    foreach f $band_freqs tau $band_delay {
        set x [expr {$f - $centre}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * ($tau - $mean)}]
    }
    set slope [expr {$sxy / $sxx}]
    set squares 0.0
    foreach f $band_freqs tau $band_delay {
        set squares [expr {$squares + ($tau - $mean - $slope * ($f - $centre)) ** 2}]
    }

    return [dict create \
        gd_var_ps [expr {$slope * $span * 1e12}] \
        gd_ripple_ps [expr {sqrt($squares / $n) * 1e12}] \
        gd_mean_ps [expr {$mean * 1e12}] \
        delay $delay]
}

# Magnitude in dB, with an exact zero read as -300 dB
proc group_delay::decibels {point} {
    lassign $point re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0.0} {
        return -300.0
    }
    return [expr {20 * log10($magnitude)}]
}

# Worst S21, S11 and S22 levels over the band
proc group_delay::levels {sweep} {
    set freqs [dict get $sweep freq]
    set indices [band_indices $freqs]
    foreach column {s11 s21 s22} {
        set values [dict get $sweep $column]
        set level {}
        foreach i $indices {
            lappend level [decibels [lindex $values $i]]
        }
        set sorted($column) [lsort -real $level]
    }
    set s21_min [lindex $sorted(s21) 0]
    return [dict create \
        s21_min_db $s21_min \
        s21_spread_db [expr {[lindex $sorted(s21) end] - $s21_min}] \
        s11_max_db [lindex $sorted(s11) end] \
        s22_max_db [lindex $sorted(s22) end]]
}

# All six figures of a sweep file
proc group_delay::figures {path} {
    set sweep [read_sweep $path]
    set delay [variation [dict get $sweep freq] [dict get $sweep s21]]
    set levels [levels $sweep]
    set result [dict create \
        gd_var_ps [dict get $delay gd_var_ps] \
        gd_ripple_ps [dict get $delay gd_ripple_ps]]
    return [dict merge $result $levels]
}

# Run from the command line or after a line bench
proc group_delay::main {arguments} {
    variable band_low
    variable band_high
    variable span

    # take another band first
    if {[lindex $arguments 0] eq "--band"} {
        lassign [lrange $arguments 1 2] low high
        if {![string is double -strict $low] || ![string is double -strict $high] || !($high > $low && $low > 0)} {
            error "--band needs two rising frequencies in Hz"
        }
        set band_low [expr {double($low)}]
        set band_high [expr {double($high)}]
        set span [expr {$band_high - $band_low}]
        set arguments [lrange $arguments 3 end]
    }

    if {$arguments eq "--bench"} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "--bench needs SIGNOFF_DIR"
        }
        set path [file join $::env(SIGNOFF_DIR) sparams.dat]
    } elseif {[llength $arguments] == 1 && ![string match -* [lindex $arguments 0]]} {
        set path [lindex $arguments 0]
    } else {
        error "usage: tclsh scripts/group_delay.tcl ?--band LOW HIGH? FILE | --bench"
    }

    puts "group_delay: reading $path"
    set figures [figures $path]
    foreach name {gd_var_ps gd_ripple_ps s21_min_db s21_spread_db s11_max_db s22_max_db} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {group_delay::main $::argv} message]} {
        puts stderr "group_delay: $message"
        exit 1
    }
}
