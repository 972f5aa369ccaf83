# Tap weight synthesis

package require math::linearalgebra

namespace eval weights {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pi [expr {acos(-1.0)}]
    variable line_models {}

    # Gain tables, delay scales of the cap_cmim corners and far-end reflections
    variable corners {typical slow fast}
    variable scales {0.949 1.0 1.049}
    variable gammas {0.0 0.1 -0.1}

    # Lines
    #
    # Each line has its own sections, band and sweep, which the 8-tap and 16-tap lines take from
    # line_sections. The section inductor is a lumped model (inductance and series resistance), and the
    # node capacitances and the buffer responses come from the line_model bench on the extracted cells, one
    # table for each corner. The sweep runs from first_step to last_step
    # times step, is fitted on every fit_stride-th point and screened on every screen_stride-th, and the
    # variation is read over the band from band_low to band_high. The gain tables hold each tap code at
    # centre_freq. The capacitance, ideal_buffers and provisional_pair keys serve only the ideal line model
    # and the provisional gain table (see provisional_table).
    #
    # Ranges give the target and window in ps of variation over the band. The centre is where the
    # typical slope is wanted. Each corner margin is taken less the spread that 20 fixed-seed mismatch
    # samples showed at that end of the window on the drawn core (the largest sample above the slow corner's
    # slope, and the smallest below the fast corner's), so that the margins left under mismatch are
    # balanced. ripple_max is the requirement on the worst model ripple and ripple_scale the ripple at which
    # the score reaches 1.
    #
    # The 16-tap line has no mismatch runs yet, so its spreads are zero. Its lower tap current costs about
    # 3 dB of response, so its score weighs the smallest in-band response (see assess), and fit_slack,
    # ripple_relaxed and polish_sets steer its search toward sets of higher response (see by_response and
    # synthesize). Its chokes sit after tap 7, halfway along the section to tap 8.
    #
    # On the hb line the fold frequency 1/(2T) lies just above the band and moves with the delay scale, so
    # the slopes at the delay scales of the cap_cmim corners decide its window. With judge_scales set, the
    # typical corner at every delay scale counts as a corner of its own in the window, the margins, the
    # ripple and the response. Each set is then screened at five points in place of three, so the hb line
    # screens on every fourth frequency and starts half as many descents, to keep its run time near the
    # line's. Its spreads are zero: its sets were chosen before its mismatch runs, whose 20 samples at slow
    # and fast stay 5 ps or more inside the windows. Its windows are a quarter and a sixth of the line's, so
    # its margins are balanced within 3 ps, and its response floor is 1 dB higher than the line's because its
    # S21 must reach about 0 dB at typical to hold -6 dB at slow and 105 C.
    variable line_sections {
        tap_sections 2
        inductance 1.1e-9
        resistance 2.07
        capacitance 450e-15
        ideal_buffers {0.5 2.5}
        provisional_pair {share 1.0 emitter 3.6 base 1.4}
        band_low 1.5e9
        band_high 4.5e9
        centre_freq 3.0e9
        first_step 130
        last_step 480
        step 10e6
        fit_stride 4
        screen_stride 2
    }
    variable lines {
        ddl {
            taps 8
            echo_sections 16
            choke {}
            tap_table tap_gain
            model_table line_model
            weight_table weights
            defaults weight_defaults
            word WEIGHT
            range_suffix {}
            judge_scales 0
            report_response 0
            response_floor_db -2.0
            balance_limit 10.0
            rounding_taps 8
            descent_starts 16
            delay_first 200.0
            delay_last 550.0
            delay_step 5.0
            ranges {
                a {target 400.0 centre 404.0 low 340.0 high 460.0 low_spread 9.0 high_spread 11.0
                    ripple_max 25.0 ripple_scale 25.0}
                b {target 200.0 centre 197.0 low 160.0 high 240.0 low_spread 7.0 high_spread 10.0
                    ripple_max 25.0 ripple_scale 25.0}
            }
        }
        ddl16 {
            taps 16
            echo_sections 32
            choke {after 7 inductance 20e-9 resistance 40.0}
            tap_table tap_gain16
            model_table line_model16
            weight_table weights16
            defaults weight_defaults16
            word WEIGHT16
            range_suffix 16
            judge_scales 0
            report_response 1
            response_floor_db -3.0
            response_goal_db 3.0
            response_scale_db 6.0
            balance_limit 10.0
            rounding_taps 8
            fit_slack 0.002
            ripple_relaxed 1.25
            polish_sets 4
            descent_starts 8
            delay_first 300.0
            delay_last 1000.0
            delay_step 5.0
            ranges {
                a16 {target 800.0 centre 800.0 low 680.0 high 920.0 low_spread 0.0 high_spread 0.0
                    ripple_max 20.0 ripple_scale 14.0}
                b16 {target 400.0 centre 400.0 low 340.0 high 460.0 low_spread 0.0 high_spread 0.0
                    ripple_max 15.0 ripple_scale 10.0}
            }
        }
        ddl_hb {
            taps 8
            tap_sections 2
            echo_sections 16
            choke {}
            inductance 0.29e-9
            resistance 1.82
            capacitance 115e-15
            ideal_buffers {0.5 2.4}
            provisional_pair {share 0.5 emitter 7.1 base 2.8}
            band_low 10e9
            band_high 20e9
            centre_freq 15e9
            first_step 320
            last_step 680
            step 30e6
            fit_stride 4
            screen_stride 4
            tap_table hb_tap_gain
            model_table hb_line_model
            weight_table weights_hb
            defaults weight_defaults_hb
            word WEIGHT_HB
            range_suffix {}
            judge_scales 1
            report_response 1
            response_floor_db -1.0
            balance_limit 3.0
            rounding_taps 8
            descent_starts 8
            delay_first 50.0
            delay_last 140.0
            delay_step 1.25
            ranges {
                h {target 100.0 centre 102.5 low 85.0 high 115.0 low_spread 0.0 high_spread 0.0
                    ripple_max 10.0 ripple_scale 10.0}
                h2 {target 50.0 centre 51.0 low 40.0 high 60.0 low_spread 0.0 high_spread 0.0
                    ripple_max 10.0 ripple_scale 10.0}
            }
        }
    }
    dict set lines ddl [dict merge $line_sections [dict get $lines ddl]]
    dict set lines ddl16 [dict merge $line_sections [dict get $lines ddl16]]

    # Lines taken when none is named; the hb line has a weights bench of its own
    variable default_lines {ddl ddl16}
    variable line {}
    variable slope_tolerance 0.05
    variable centre_tolerance 0.02
    variable sum_limit 0.2

    # Weight of the sum(w) = 0 row against the mean diagonal of the normal matrix
    variable sum_weight 1e4

    # Scan of the fitted slope against the range centre (tau0 is scanned in delay_step)
    variable slope_factors {0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.00 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.10}
    variable delays_kept 8
    variable neighbour_sets 16
    variable screened_sets 240
    variable finalists 32

    # Sets whose cost is within this of the best count as equally good
    variable tie_cost 0.01
    variable descent_rounds 12
    variable rounding_fits 4

    variable table_dir [file join $root data]
    variable provisional_dir [file join $root build provisional]
    variable provisional_input 0
}

source [file join $weights::root scripts group_delay.tcl]

# Path relative to the project root where it lies inside
proc weights::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Frequencies of the evaluation grid, or every stride-th of them
proc weights::frequencies {{stride 1}} {
    variable first_step
    variable last_step
    variable step
    variable freq_cache
    if {![info exists freq_cache($stride)]} {
        set freq_cache($stride) {}
        for {set i $first_step} {$i <= $last_step} {incr i $stride} {
            lappend freq_cache($stride) [expr {$i * $step}]
        }
    }
    return $freq_cache($stride)
}

# Propagation constant of one lossy section, gamma = 2 asinh(sqrt(ZY) / 2), as alpha and beta
proc weights::section_gamma {omega cap {conductance 0.0}} {
    variable inductance
    variable resistance
    set zy_re [expr {$resistance * $conductance - $omega * $omega * $inductance * $cap}]
    set zy_im [expr {$omega * ($resistance * $cap + $inductance * $conductance)}]
    set radius [expr {sqrt(hypot($zy_re, $zy_im)) / 2}]
    set angle [expr {atan2($zy_im, $zy_re) / 2}]
    set u_re [expr {$radius * cos($angle)}]
    set u_im [expr {$radius * sin($angle)}]
    set w_re [expr {$u_re * $u_re - $u_im * $u_im + 1}]
    set w_im [expr {2 * $u_re * $u_im}]
    set radius [expr {sqrt(hypot($w_re, $w_im))}]
    set angle [expr {atan2($w_im, $w_re) / 2}]
    set v_re [expr {$u_re + $radius * cos($angle)}]
    set v_im [expr {$u_im + $radius * sin($angle)}]
    return [list [expr {2 * log(hypot($v_re, $v_im))}] [expr {2 * atan2($v_im, $v_re)}]]
}

# Transmission and reflection of a choke on each collector line, for a wave arriving at its junction
#
# The junction lies halfway along a section, where the line's image impedance is sqrt(Z/Y + Z^2/4). A shunt
# admittance Y_s there passes T = 2 / (2 + Z_T Y_s) and reflects -Z_T Y_s / (2 + Z_T Y_s).
proc weights::choke_waves {omega cap conductance} {
    variable inductance
    variable resistance
    variable choke
    set z_re $resistance
    set z_im [expr {$omega * $inductance}]
    set y_re $conductance
    set y_im [expr {$omega * $cap}]
    set y_mag2 [expr {$y_re * $y_re + $y_im * $y_im}]
    set s_re [expr {($z_re * $y_re + $z_im * $y_im) / $y_mag2 + ($z_re * $z_re - $z_im * $z_im) / 4}]
    set s_im [expr {($z_im * $y_re - $z_re * $y_im) / $y_mag2 + $z_re * $z_im / 2}]
    set radius [expr {sqrt(hypot($s_re, $s_im))}]
    set angle [expr {atan2($s_im, $s_re) / 2}]
    set zt_re [expr {$radius * cos($angle)}]
    set zt_im [expr {$radius * sin($angle)}]

    set choke_re [dict get $choke resistance]
    set choke_im [expr {$omega * [dict get $choke inductance]}]
    set choke_mag2 [expr {$choke_re * $choke_re + $choke_im * $choke_im}]
    set x_re [expr {($zt_re * $choke_re + $zt_im * $choke_im) / $choke_mag2}]
    set x_im [expr {($zt_im * $choke_re - $zt_re * $choke_im) / $choke_mag2}]
    set d_re [expr {2 + $x_re}]
    set d_mag2 [expr {$d_re * $d_re + $x_im * $x_im}]
    set t_re [expr {2 * $d_re / $d_mag2}]
    set t_im [expr {-2 * $x_im / $d_mag2}]
    set r_re [expr {-($x_re * $d_re + $x_im * $x_im) / $d_mag2}]
    set r_im [expr {-($x_im * $d_re - $x_re * $x_im) / $d_mag2}]
    return [list $t_re $t_im $r_re $r_im]
}

# Tap columns and echo column of one corner's line model at one delay scale
#
# Each line's section takes the mean admittance of its tap node and its odd
# node, as the line_model bench measured them on the extracted cells. Every capacitor is
# mostly cap_cmim, so a delay scale s multiplies each of them by s squared.
# Column k is the tap's propagation through 2k sections of the base line and
# 2k of the collector line times both buffer responses, which the bench takes
# at node 0 through the half sections, and the echo column is the same for the
# whole length of each line.
#
# A line with a collector choke passes the taps beyond it, and the echo, through
# the choke's transmission. A tap before it also sends its forward wave to the
# choke, which reflects part of it back to node 0. With plain set the choke is
# left out.
proc weights::columns {scale corner {plain 0}} {
    variable tap_sections
    variable echo_sections
    variable taps
    variable choke
    variable pi
    set model [line_model $corner]
    set with_choke [expr {!$plain && [llength $choke]}]
    if {$with_choke} {
        set after [dict get $choke after]
        set junction [expr {$tap_sections * ($after + 1) - 0.5}]
    }

    for {set k 0} {$k <= $taps} {incr k} {
        set re($k) {}
        set im($k) {}
    }
    foreach f [frequencies] h_in_re [dict get $model h_in_re] h_in_im [dict get $model h_in_im] \
            h_out_re [dict get $model h_out_re] h_out_im [dict get $model h_out_im] \
            h_tap_re [dict get $model h_tap_re] h_tap_im [dict get $model h_tap_im] \
            c_base [dict get $model c_base] c_collector [dict get $model c_collector] \
            g_base [dict get $model g_base] g_collector [dict get $model g_collector] {
        set omega [expr {2 * $pi * $f}]
        lassign [section_gamma $omega [expr {$c_base * $scale * $scale}] $g_base] alpha_base beta_base
        lassign [section_gamma $omega [expr {$c_collector * $scale * $scale}] $g_collector] alpha_collector beta_collector
        set alpha [expr {$alpha_base + $alpha_collector}]
        set beta [expr {$beta_base + $beta_collector}]
        if {$with_choke} {
            lassign [choke_waves $omega [expr {$c_collector * $scale * $scale}] $g_collector] t_re t_im r_re r_im
        }

        # Take both buffers with their half sections to node 0, and the tap's own response about
        # centre_freq, where the gain tables hold it
        set a_re [expr {$h_in_re * $h_out_re - $h_in_im * $h_out_im}]
        set a_im [expr {$h_in_re * $h_out_im + $h_in_im * $h_out_re}]
        set c_re [expr {$a_re * $h_tap_re - $a_im * $h_tap_im}]
        set c_im [expr {$a_re * $h_tap_im + $a_im * $h_tap_re}]

        for {set k 0} {$k <= $taps} {incr k} {
            set n [expr {$k < $taps ? $tap_sections * $k : $echo_sections}]
            set loss [expr {exp(-$n * $alpha)}]
            set p_re [expr {$loss * cos($n * $beta)}]
            set p_im [expr {-$loss * sin($n * $beta)}]
            if {$with_choke} {
                # Add the choke's echo of a tap before it, or pass a later tap through it
                if {$k <= $after} {
                    set n [expr {2 * ($junction - $tap_sections * $k)}]
                    set loss [expr {exp(-$n * $alpha_collector)}]
                    set e_re [expr {1 + $loss * ($r_re * cos($n * $beta_collector) + $r_im * sin($n * $beta_collector))}]
                    set e_im [expr {$loss * ($r_im * cos($n * $beta_collector) - $r_re * sin($n * $beta_collector))}]
                } else {
                    set e_re $t_re
                    set e_im $t_im
                }
                set q_re [expr {$p_re * $e_re - $p_im * $e_im}]
                set p_im [expr {$p_re * $e_im + $p_im * $e_re}]
                set p_re $q_re
            }
            lappend re($k) [expr {$p_re * $c_re - $p_im * $c_im}]
            lappend im($k) [expr {$p_re * $c_im + $p_im * $c_re}]
        }
    }

    set result {}
    for {set k 0} {$k <= $taps} {incr k} {
        lappend result [list $re($k) $im($k)]
    }
    return $result
}

# Cached columns of a corner and delay scale, the taps by frequency and the echo
proc weights::cached_columns {scale {corner typical} {plain 0}} {
    variable cache
    if {![info exists cache($corner,$scale,$plain)]} {
        set cache($corner,$scale,$plain) [columns $scale $corner $plain]
    }
    return $cache($corner,$scale,$plain)
}

proc weights::cached_rows {scale {corner typical} {stride 1}} {
    variable row_cache
    variable taps
    if {![info exists row_cache($corner,$scale,$stride)]} {
        set columns [lrange [cached_columns $scale $corner] 0 $taps-1]
        set rows {}
        set count [llength [lindex $columns 0 0]]
        for {set i 0} {$i < $count} {incr i $stride} {
            set row {}
            foreach column $columns {
                lappend row [lindex $column 0 $i] [lindex $column 1 $i]
            }
            lappend rows $row
        }
        set row_cache($corner,$scale,$stride) $rows
    }
    return $row_cache($corner,$scale,$stride)
}

# Line model of a corner, with each line's mean section capacitance in farads
proc weights::line_model {corner} {
    variable line_models
    if {![dict exists $line_models $corner]} {
        error "no line model for the $corner corner"
    }
    return [dict get $line_models $corner]
}

# Use these line models from now on, dropping every cached column
proc weights::set_line_models {models} {
    variable line_models
    variable cache
    variable row_cache
    set line_models $models
    array unset cache
    array unset row_cache
}

# Line model of ideal sections and flat buffers of the buffers' planned gain, for tests and provisional tables
proc weights::ideal_line_model {} {
    variable capacitance
    variable ideal_buffers
    set count [llength [frequencies]]
    set model {}
    lassign $ideal_buffers input output
    foreach {name value} [list h_in_re $input h_in_im 0.0 h_out_re $output h_out_im 0.0 h_tap_re 1.0 h_tap_im 0.0 \
            c_base $capacitance c_collector $capacitance g_base 0.0 g_collector 0.0] {
        dict set model $name [lrepeat $count $value]
    }
    return $model
}

# Read a line model table, one row for each frequency of the synthesis grid
proc weights::read_line_model {path} {
    set header [list freq_hz h_in_re h_in_im h_out_re h_out_im h_tap_re h_tap_im c_tap_base_ff g_tap_base_ms c_tap_collector_ff \
        g_tap_collector_ms c_odd_base_ff g_odd_base_ms c_odd_collector_ff g_odd_collector_ms]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set grid [frequencies]
    set model {}
    set index 0
    foreach {row fields} [table_rows $path "line model table" $header] {
        if {[llength $fields] != [llength $header]} {
            error "line model table [relative $path] line $row is garbled"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "line model table [relative $path] line $row is garbled"
            }
        }
        lassign $fields freq h_in_re h_in_im h_out_re h_out_im h_tap_re h_tap_im c_tap_base g_tap_base c_tap_collector g_tap_collector \
            c_odd_base g_odd_base c_odd_collector g_odd_collector
        set expected [lindex $grid $index]
        if {$expected eq "" || abs($freq - $expected) > 1e-6 * $expected} {
            error "line model table [relative $path] line $row is at $freq Hz, off the synthesis grid"
        }
        foreach name {h_in_re h_in_im h_out_re h_out_im h_tap_re h_tap_im} {
            dict lappend model $name [expr {double([set $name])}]
        }
        foreach {line tap odd tap_g odd_g} [list base $c_tap_base $c_odd_base $g_tap_base $g_odd_base \
                collector $c_tap_collector $c_odd_collector $g_tap_collector $g_odd_collector] {
            if {!($tap > 0 && $odd > 0)} {
                error "line model table [relative $path] line $row has a capacitance that is not positive"
            }
            dict lappend model c_$line [expr {($tap + $odd) / 2 * 1e-15}]
            dict lappend model g_$line [expr {($tap_g + $odd_g) / 2 * 1e-3}]
        }
        incr index
    }
    if {$index != [llength $grid]} {
        error "line model table [relative $path] has $index frequencies, expected [llength $grid]"
    }
    return $model
}

# Provisional gain against code from the pair transconductance formula
#
# Each pair's gain is G = 1/(1/gm + RE + rb/beta), with gm taken at share times the pair current.
proc weights::provisional_table {} {
    variable provisional_pair
    dict with provisional_pair {}
    set table {}
    foreach sign {0 1} {
        set s [expr {$sign ? -1 : 1}]
        for {set mag 0} {$mag < 16} {incr mag} {
            set positive [expr {0.06e-3 + 0.1e-3 * (15 + $s * $mag)}]
            set negative [expr {0.06e-3 + 0.1e-3 * (15 - $s * $mag)}]
            set g_positive [expr {1.0 / (0.026 / ($share * $positive) + $emitter + $base)}]
            set g_negative [expr {1.0 / (0.026 / ($share * $negative) + $emitter + $base)}]
            dict set table $sign,$mag [list [expr {25.0 * ($g_positive - $g_negative)}] 0.0]
        }
    }
    return $table
}

# Write the provisional gain table and the ideal line model of every corner in the form of the simulated ones
proc weights::write_provisional {dir} {
    variable corners
    variable tap_table
    variable model_table
    variable provisional_pair
    variable line
    set table [provisional_table]
    file mkdir $dir
    foreach corner $corners {
        set text "# Provisional tap gain table of $line written by scripts/weights.tcl, not simulated.\n"
        append text [format "# Gain is 25 ohm x (G(I_P) - G(I_N)) with G = 1/(1/gm + %g + %g ohm) per pair, gm at %g of\
            the pair current.\n" [dict get $provisional_pair emitter] [dict get $provisional_pair base] \
            [dict get $provisional_pair share]]
        append text "sign\tmag\tgain_re\tgain_im\n"
        dict for {code gain} $table {
            lassign [split $code ,] sign mag
            append text [format "%d\t%d\t%.6f\t%.6f\n" $sign $mag {*}$gain]
        }
        write_file [file join $dir ${tap_table}_$corner.tsv] $text
    }

    set model [ideal_line_model]
    set text "# Provisional line model of $line written by scripts/weights.tcl, ideal sections and flat buffers, not simulated.\n"
    append text "freq_hz\th_in_re\th_in_im\th_out_re\th_out_im\th_tap_re\th_tap_im\tc_tap_base_ff\tg_tap_base_ms\tc_tap_collector_ff"
    append text "\tg_tap_collector_ms\tc_odd_base_ff\tg_odd_base_ms\tc_odd_collector_ff\tg_odd_collector_ms\n"
    set index 0
    foreach f [frequencies] {
        set row [list [format %.6e $f]]
        foreach name {h_in_re h_in_im h_out_re h_out_im h_tap_re h_tap_im} {
            lappend row [format %.6g [lindex [dict get $model $name] $index]]
        }
        foreach node {tap odd} {
            foreach side {base collector} {
                lappend row [format %.6g [expr {[lindex [dict get $model c_$side] $index] * 1e15}]] \
                    [format %.6g [expr {[lindex [dict get $model g_$side] $index] * 1e3}]]
            }
        }
        append text [join $row \t]\n
        incr index
    }
    foreach corner $corners {
        write_file [file join $dir ${model_table}_$corner.tsv] $text
    }
}

# Whether a table was written by write_provisional
proc weights::provisional {path} {
    set handle [open $path]
    set first [gets $handle]
    close $handle
    return [string match "# Provisional *" $first]
}

# Rows of a tab table after its comments and its header line, each as row number and fields
proc weights::table_rows {path what header} {
    if {![file isfile $path]} {
        error "no $what [relative $path]"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set seen_header 0
    set row 0
    foreach line $lines {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {!$seen_header} {
            if {$fields ne $header} {
                error "$what [relative $path] line $row is not the header \"$header\""
            }
            set seen_header 1
            continue
        }
        lappend rows $row $fields
    }
    return $rows
}

# Read a tap gain table, one complex gain at 3 GHz for each sign and magnitude
proc weights::read_table {path} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set table {}
    foreach {row fields} [table_rows $path "tap gain table" {sign mag gain_re gain_im}] {
        lassign $fields sign mag gain_re gain_im
        if {[llength $fields] != 4 || $sign ni {0 1} || ![string is digit -strict $mag] || $mag > 15
                || ![regexp $number $gain_re] || ![regexp $number $gain_im]} {
            error "tap gain table [relative $path] line $row is garbled"
        }
        set key $sign,[scan $mag %d]
        if {[dict exists $table $key]} {
            error "tap gain table [relative $path] has sign $sign magnitude $mag twice"
        }
        dict set table $key [list [expr {double($gain_re)}] [expr {double($gain_im)}]]
    }
    if {[dict size $table] != 32} {
        error "tap gain table [relative $path] has [dict size $table] codes, expected 32"
    }
    return $table
}

# Read the gain table of every corner from one folder, then its line models
proc weights::read_tables {dir} {
    variable corners
    variable tap_table
    variable model_table
    variable provisional_input
    set provisional_input 0
    set tables {}
    foreach corner $corners {
        set path [file join $dir ${tap_table}_$corner.tsv]
        dict set tables $corner [read_table $path]
        set provisional_input [expr {$provisional_input || [provisional $path]}]
    }
    set models {}
    foreach corner $corners {
        set path [file join $dir ${model_table}_$corner.tsv]
        dict set models $corner [read_line_model $path]
        set provisional_input [expr {$provisional_input || [provisional $path]}]
    }
    set_line_models $models
    return $tables
}

# Gain of one weight unit, a fifteenth of the mean full-scale gain
proc weights::unit_gain {table} {
    lassign [dict get $table 0,15] p_re p_im
    lassign [dict get $table 1,15] n_re n_im
    set unit [list [expr {($p_re - $n_re) / 30}] [expr {($p_im - $n_im) / 30}]]
    if {hypot([lindex $unit 0], [lindex $unit 1]) == 0.0} {
        error "tap gain table has no full-scale gain"
    }
    return $unit
}

# Normal matrix of the fit and its inverse
#
# The columns are the nominal tap responses on the fit grid, scaled by the
# unit gain. With a sum row, a heavily weighted row holds sum(w) = 0.
proc weights::fit_setup {table use_sum} {
    variable fit_stride
    variable sum_weight
    variable taps

    lassign [unit_gain $table] g_re g_im
    set columns {}
    foreach column [lrange [cached_columns 1.0] 0 $taps-1] {
        lassign $column re im
        set fit_re {}
        set fit_im {}
        for {set i 0} {$i < [llength $re]} {incr i $fit_stride} {
            set h_re [lindex $re $i]
            set h_im [lindex $im $i]
            lappend fit_re [expr {$g_re * $h_re - $g_im * $h_im}]
            lappend fit_im [expr {$g_re * $h_im + $g_im * $h_re}]
        }
        lappend columns [list $fit_re $fit_im]
    }

    set normal {}
    for {set j 0} {$j < $taps} {incr j} {
        lassign [lindex $columns $j] j_re j_im
        set row {}
        for {set k 0} {$k < $taps} {incr k} {
            lassign [lindex $columns $k] k_re k_im
            set total 0.0
            foreach a $j_re b $j_im c $k_re d $k_im {
                set total [expr {$total + $a * $c + $b * $d}]
            }
            lappend row $total
        }
        lappend normal $row
    }
    if {$use_sum} {
        set diagonal 0.0
        for {set k 0} {$k < $taps} {incr k} {
            set diagonal [expr {$diagonal + [lindex $normal $k $k] / $taps}]
        }
        set lambda2 [expr {$sum_weight * $diagonal}]
        for {set j 0} {$j < $taps} {incr j} {
            for {set k 0} {$k < $taps} {incr k} {
                lset normal $j $k [expr {[lindex $normal $j $k] + $lambda2}]
            }
        }
    }
    set inverse [math::linearalgebra::solvePGauss $normal [math::linearalgebra::mkIdentity $taps]]
    return [dict create columns $columns inverse $inverse]
}

# Correlation of each column with a target on the fit grid
proc weights::correlate {setup target} {
    lassign $target t_re t_im
    set p {}
    set q {}
    foreach column [dict get $setup columns] {
        lassign $column h_re h_im
        set real 0.0
        set imag 0.0
        foreach a $h_re b $h_im c $t_re d $t_im {
            set real [expr {$real + $a * $c + $b * $d}]
            set imag [expr {$imag + $a * $d - $b * $c}]
        }
        lappend p $real
        lappend q $imag
    }
    return [list $p $q]
}

# Real least-squares weights for a complex target on the fit grid
proc weights::fit {setup target} {
    lassign [correlate $setup $target] p
    return [math::linearalgebra::matmul [dict get $setup inverse] $p]
}

# Chirp target exp(-j phi) on the fit grid or the evaluation grid
#
# phi is 2 pi times the integral of tau(f) = tau0 + slope (f - centre_freq) / (band_high - band_low),
# so that the group delay d phi / d omega rises with frequency.
proc weights::target {tau0_ps slope_ps {stride 1}} {
    variable pi
    variable centre_freq
    variable band_low
    variable band_high
    set tau0 [expr {$tau0_ps * 1e-12}]
    set sigma [expr {$slope_ps * 1e-12 / ($band_high - $band_low)}]
    set all [frequencies]
    set t_re {}
    set t_im {}
    for {set i 0} {$i < [llength $all]} {incr i $stride} {
        set x [expr {[lindex $all $i] - $centre_freq}]
        set phi [expr {2 * $pi * ($tau0 * $x + $sigma * $x * $x / 2)}]
        lappend t_re [expr {cos($phi)}]
        lappend t_im [expr {-sin($phi)}]
    }
    return [list $t_re $t_im]
}

# Scale weights to a largest magnitude of 15 and pick the nearest codes
proc weights::quantize {weights table} {
    set largest 0.0
    foreach w $weights {
        set largest [expr {max($largest, abs($w))}]
    }
    if {$largest == 0.0} {
        error "all weights are zero"
    }
    lassign [unit_gain $table] u_re u_im
    set codes {}
    foreach w $weights {
        set scaled [expr {15.0 * $w / $largest}]
        set want_re [expr {$scaled * $u_re}]
        set want_im [expr {$scaled * $u_im}]
        set best {}
        set best_error Inf
        foreach sign {0 1} {
            for {set mag 0} {$mag < 16} {incr mag} {
                lassign [dict get $table $sign,$mag] g_re g_im
                set error [expr {hypot($g_re - $want_re, $g_im - $want_im)}]
                if {$error < $best_error} {
                    set best_error $error
                    set best [list $sign $mag]
                }
            }
        }
        lappend codes $best
    }
    return $codes
}

# Every set that takes one of the two nearest codes of each scaled weight
#
# On a line with more taps than rounding_taps, only that many taps, those
# whose weights lie nearest a half step, take both codes, and the rest are
# rounded, to keep the number of sets in bounds.
proc weights::rounding_choices {weights table} {
    variable rounding_taps
    set largest 0.0
    foreach w $weights {
        set largest [expr {max($largest, abs($w))}]
    }
    if {$largest == 0.0} {
        error "all weights are zero"
    }

    # Pick the taps that take both codes
    set nearness {}
    set k 0
    foreach w $weights {
        set scaled [expr {15.0 * $w / $largest}]
        lappend nearness [list $k [expr {abs($scaled - floor($scaled) - 0.5)}]]
        incr k
    }
    set both [lmap entry [lrange [lsort -real -index 1 $nearness] 0 $rounding_taps-1] {lindex $entry 0}]

    set sets [list {}]
    set k 0
    foreach w $weights {
        set scaled [expr {15.0 * $w / $largest}]
        set low [expr {max(-15, min(15, int(floor($scaled))))}]
        set high [expr {max(-15, min(15, int(ceil($scaled))))}]
        if {$k ni $both} {
            set low [expr {max(-15, min(15, int(round($scaled))))}]
            set high $low
        }
        incr k
        set options [lsort -unique -integer [list $low $high]]
        set grown {}
        foreach partial $sets {
            foreach value $options {
                lappend grown [concat $partial [list [list [expr {$value < 0}] [expr {abs($value)}]]]]
            }
        }
        set sets $grown
    }
    return $sets
}

# Signed code of a sign and magnitude pair
proc weights::signed {code} {
    lassign $code sign mag
    return [expr {$sign ? "-$mag" : $mag}]
}

# Response of a code set at one corner and delay scale, without the echo
proc weights::response {codes table scale {corner typical} {stride 1}} {
    set gains {}
    foreach code $codes {
        lappend gains {*}[dict get $table [join $code ,]]
    }
    set result {}
    foreach row [cached_rows $scale $corner $stride] {
        set re 0.0
        set im 0.0
        foreach {a b} $row {g_re g_im} $gains {
            set re [expr {$re + $g_re * $a - $g_im * $b}]
            set im [expr {$im + $g_re * $b + $g_im * $a}]
        }
        lappend result [list $re $im]
    }
    return $result
}

# Add the far-end echo to a response
#
# Both far ends are given the same Gamma, since their rppd terminations move
# together over corners, so the echo is 2 Gamma sum(w g) out to both far ends and back.
proc weights::add_echo {response codes table scale gamma {corner typical}} {
    variable taps
    set sum_re 0.0
    set sum_im 0.0
    foreach code $codes {
        lassign [dict get $table [join $code ,]] g_re g_im
        set sum_re [expr {$sum_re + $g_re}]
        set sum_im [expr {$sum_im + $g_im}]
    }
    set echo_re [expr {2 * $gamma * $sum_re}]
    set echo_im [expr {2 * $gamma * $sum_im}]
    lassign [lindex [cached_columns $scale $corner] $taps] e_re e_im
    return [lmap point $response a $e_re b $e_im {
        lassign $point re im
        list [expr {$re + $echo_re * $a - $echo_im * $b}] [expr {$im + $echo_re * $b + $echo_im * $a}]
    }]
}

# Frequency in GHz for a message
proc weights::gigahertz {freq} {
    return "[format %g [expr {$freq / 1e9}]] GHz"
}

# Group-delay variation and ripple of a response
proc weights::measure {response {stride 1}} {
    set result [group_delay::variation [frequencies $stride] $response]
    return [list [dict get $result gd_var_ps] [dict get $result gd_ripple_ps]]
}

# Echo sum against the response at centre_freq, both without coupling networks or choke
proc weights::sum_ratio {codes table} {
    variable centre_freq
    variable step
    variable first_step
    variable taps
    set index [expr {round($centre_freq / $step) - $first_step}]
    set columns [cached_columns 1.0 typical 1]
    set sum_re 0.0
    set sum_im 0.0
    set h_re 0.0
    set h_im 0.0
    lassign [lindex $columns 0] re im
    set c0_re [lindex $re $index]
    set c0_im [lindex $im $index]
    set c0_mag2 [expr {$c0_re * $c0_re + $c0_im * $c0_im}]
    foreach code $codes column [lrange $columns 0 $taps-1] {
        lassign [dict get $table [join $code ,]] g_re g_im
        lassign $column re im

        # Divide out the coupling networks, which column 0 holds alone
        set a [lindex $re $index]
        set b [lindex $im $index]
        set p_re [expr {($a * $c0_re + $b * $c0_im) / $c0_mag2}]
        set p_im [expr {($b * $c0_re - $a * $c0_im) / $c0_mag2}]
        set sum_re [expr {$sum_re + $g_re}]
        set sum_im [expr {$sum_im + $g_im}]
        set h_re [expr {$h_re + $g_re * $p_re - $g_im * $p_im}]
        set h_im [expr {$h_im + $g_re * $p_im + $g_im * $p_re}]
    }
    set response [expr {hypot($h_re, $h_im)}]
    if {$response == 0.0} {
        error "code set has no response at [gigahertz $centre_freq]"
    }
    return [expr {hypot($sum_re, $sum_im) / $response}]
}

# Reject a set whose far-end echo would not cancel
proc weights::check_sum {codes table} {
    variable sum_limit
    variable centre_freq
    set ratio [sum_ratio $codes $table]
    if {$ratio > $sum_limit} {
        error [format "sum(w g) is %.3f of the response at %s, above %.2f, so the far-end echo will not cancel" \
            $ratio [gigahertz $centre_freq] $sum_limit]
    }
    return $ratio
}

# All figures of a code set against its range
#
# The set is measured with the gain table and line model of every corner,
# with and without the far-end echo, and the worst of each is kept. The
# slow and fast line models carry their own capacitor corners, so every
# figure is judged on the three corners alone. The typical corner's slope
# at the delay scales of the cap_cmim corners, a crossing with typical
# devices, is only reported. The nominal slope and ripple are those of the
# typical corner at scale 1.
proc weights::assess {codes tables range} {
    variable response_floor_db
    variable response_goal_db
    variable response_scale_db
    variable balance_limit
    variable ranges
    variable scales
    variable gammas
    variable centre_tolerance
    variable judge_scales

    set limits [dict get $ranges $range]
    dict with limits {}
    set middle [expr {($low + $high) / 2}]
    set half [expr {($high - $low) / 2}]

    set figures [dict create sum_ratio [sum_ratio $codes [dict get $tables typical]]]
    set window 0.0
    set ripple_worst 0.0
    set echo_worst 0.0
    set plain_worst 0.0
    set slope_low Inf
    set slope_high -Inf
    set response_low Inf
    set relative_low Inf
    dict for {corner table} $tables {
        foreach scale [expr {$corner eq "typical" ? $scales : {1.0}}] {
            set plain [response $codes $table $scale $corner]
            foreach gamma $gammas {
                set echoed [expr {$gamma == 0.0 ? $plain : [add_echo $plain $codes $table $scale $gamma $corner]}]
                lassign [measure $echoed] slope ripple
                if {$corner eq "typical" && $gamma == 0.0} {
                    dict set figures slope_[format %04d [expr {round($scale * 1000)}]] $slope
                }
                if {$scale != 1.0 && !$judge_scales} {
                    continue
                }
                set ripple_worst [expr {max($ripple_worst, $ripple)}]
                if {$gamma != 0.0} {
                    set echo_worst [expr {max($echo_worst, $ripple)}]
                    continue
                }
                set plain_worst [expr {max($plain_worst, $ripple)}]
                if {$scale == 1.0} {
                    dict set figures slope_$corner $slope
                    if {$corner eq "typical"} {
                        dict set figures slope $slope
                        dict set figures ripple_nominal $ripple
                    }
                }
                set window [expr {max($window, abs($slope - $middle) / $half)}]
                set slope_low [expr {min($slope_low, $slope)}]
                set slope_high [expr {max($slope_high, $slope)}]
                set response_low [expr {min($response_low, [smallest_in_band $plain])}]
                set relative_low [expr {min($relative_low, [smallest_relative $plain $table $corner $scale])}]
            }
        }
    }
    set slope [dict get $figures slope]
    dict set figures slope_error_pct [expr {100.0 * abs($slope - $target) / $target}]
    dict set figures ripple $plain_worst
    dict set figures ripple_echo $echo_worst
    dict set figures slope_low $slope_low
    dict set figures slope_high $slope_high

    # Score the worst of the corner margin, the ripple and the balance of the margins, each 1 at its limit
    #
    # The window and the smallest in-band response are gates. The response
    # floor keeps the line's S21 at the slow corner taken to 105 C, about
    # 2.5 to 5 dB below the model's smallest response over the corners, above
    # the specification's -6 dB.
    #
    # A line with a response goal scores the response in place of the ripple:
    # its shortfall from the goal is 1 at response_scale_db below it, and a
    # ripple above ripple_scale is a gate. Such a line keeps less response
    # than its ripple allows, so among sets within the ripple aim the higher
    # response is taken.
    #
    # Sets differ in how far the slow and fast corners move their slopes, so
    # the smaller of the two margins to the window is scored: 0 with every
    # corner at the window's middle, 1 with one at its edge. The two margins
    # must also stay close, since mismatch takes about as much from each end.
    # The typical centring breaks ties through cost_sum.
    set centring [expr {abs($slope - $centre) / ($centre_tolerance * $target)}]
    set margin_high [expr {$high - $slope_high - $high_spread}]
    set margin_low [expr {$slope_low - $low - $low_spread}]
    set margin [expr {min($margin_high, $margin_low)}]
    set edge [expr {1.0 - $margin / $half}]
    set balance [expr {abs($margin_high - $margin_low) / $balance_limit}]
    set spread [expr {$ripple_worst / $ripple_scale}]
    set response_db [expr {20 * log10($response_low)}]
    dict set figures window $window
    dict set figures margin $margin
    dict set figures response_db $response_db
    dict set figures response_relative_db [expr {20 * log10($relative_low)}]
    if {$window > 1.0} {
        set terms [dict create window [expr {1.0 + $window}]]
    } elseif {$response_db < $response_floor_db} {
        set terms [dict create "response floor" [expr {1.0 + ($response_floor_db - $response_db) / 6.0}]]
    } elseif {[info exists response_goal_db]} {
        set shortfall [expr {($response_goal_db - $response_db) / $response_scale_db}]
        if {$spread > 1.0} {
            set terms [dict create "ripple aim" $spread]
        } else {
            set terms [dict create "corner margin" $edge "margin balance" $balance "response" $shortfall]
        }
    } else {
        set terms [dict create "corner margin" $edge ripple $spread "margin balance" $balance]
    }

    # Name the term that sets the cost
    dict set figures cost [tcl::mathfunc::max {*}[dict values $terms]]
    dict for {name value} $terms {
        if {$value == [dict get $figures cost]} {
            dict set figures binding $name
            break
        }
    }
    dict set figures balance_ps [expr {$balance * $balance_limit}]
    dict set figures cost_sum [expr {$edge + $spread + $balance + $centring}]
    return $figures
}

# Score of a code set at the nominal delay scale: the worse of centring and ripple, each 1 at its limit
proc weights::nominal_score {codes table centre target_slope ripple_scale} {
    variable centre_tolerance
    lassign [measure [response $codes $table 1.0]] slope ripple
    return [expr {max(abs($slope - $centre) / ($centre_tolerance * $target_slope), $ripple / $ripple_scale)}]
}

# Score of a code set from its three corners at the nominal delay scale (and the typical corner at the
# other delay scales where they are judged) on every screen_stride-th point of the grid, scored as assess
# scores it, with the ripple aim taken relax times wider
proc weights::corner_score {codes tables range {relax 1.0}} {
    variable screen_stride
    variable judge_scales
    variable scales
    variable sum_limit
    variable ranges
    variable response_floor_db
    variable response_goal_db
    variable response_scale_db
    variable balance_limit
    set limits [dict get $ranges $range]
    dict with limits {}
    if {$relax != 1.0} {
        set ripple_scale [expr {$ripple_scale * $relax}]
    }
    set half [expr {($high - $low) / 2}]
    set slopes {}
    set ripple_worst 0.0
    set response_low Inf
    dict for {corner table} $tables {
        foreach scale [expr {$corner eq "typical" && $judge_scales ? $scales : {1.0}}] {
            set plain [response $codes $table $scale $corner $screen_stride]
            lassign [measure $plain $screen_stride] slope ripple
            lappend slopes $slope
            set ripple_worst [expr {max($ripple_worst, $ripple)}]
            set response_low [expr {min($response_low, [smallest_in_band $plain $screen_stride])}]
        }
    }
    if {[sum_ratio $codes [dict get $tables typical]] > $sum_limit} {
        return 3.0
    }
    set slope_low [tcl::mathfunc::min {*}$slopes]
    set slope_high [tcl::mathfunc::max {*}$slopes]
    set window [expr {max(abs($slope_low - ($low + $high) / 2), abs($slope_high - ($low + $high) / 2)) / $half}]
    set response_db [expr {20 * log10($response_low)}]
    if {$window > 1.0} {
        return [expr {1.0 + $window}]
    }
    if {$response_db < $response_floor_db} {
        return [expr {1.0 + ($response_floor_db - $response_db) / 6.0}]
    }
    set margin_high [expr {$high - $slope_high - $high_spread}]
    set margin_low [expr {$slope_low - $low - $low_spread}]
    set margin [expr {min($margin_high, $margin_low)}]
    set balance [expr {abs($margin_high - $margin_low) / $balance_limit}]
    if {[info exists response_goal_db]} {
        set shortfall [expr {($response_goal_db - $response_db) / $response_scale_db}]
        if {$ripple_worst > $ripple_scale} {
            return [expr {$ripple_worst / $ripple_scale}]
        }
        return [expr {max(1.0 - $margin / $half, $balance, $shortfall)}]
    }
    return [expr {max(1.0 - $margin / $half, $ripple_worst / $ripple_scale, $balance)}]
}

# Walk from a set to its best neighbour while that lowers the corner score, and return where it ends
#
# Each round tries every one-LSB change, and every change of two taps by one
# LSB each where none of those helps. Every set scored is kept in the
# caller's dict, with the fit of the set it was reached from.
proc weights::descend {current scored_name tables range {relax 1.0}} {
    variable descent_rounds
    upvar 1 $scored_name scored
    for {set round 0} {$round < $descent_rounds} {incr round} {
        set best_score [lindex [dict get $scored $current] 0]
        set moved {}
        foreach width {1 2} {
            foreach neighbour [neighbours $current $width] {
                if {![dict exists $scored $neighbour]} {
                    if {[catch {corner_score $neighbour $tables $range $relax} score]} {
                        continue
                    }
                    dict set scored $neighbour [lreplace [dict get $scored $current] 0 0 $score]
                }
                set score [lindex [dict get $scored $neighbour] 0]
                if {$score < $best_score} {
                    set best_score $score
                    set moved $neighbour
                }
            }
            if {$moved ne ""} {
                break
            }
        }
        if {$moved eq ""} {
            break
        }
        set current $moved
    }
    return $current
}

# Fits that explain nearly as much of the target as the best, ranked by their response
#
# On the 16-tap line nearly every tau0 is fitted equally well, but the fits
# that place the chirp on the far taps need their largest weight several times
# the others to make up the line loss, and after scaling to 15 they respond
# several dB lower. Each fit's rank becomes the inverse of its largest weight,
# and fits that explain less than 1 - slack of the best are dropped.
proc weights::by_response {found slack} {
    set best [tcl::mathfunc::max {*}[lmap entry $found {lindex $entry 0}]]
    set result {}
    foreach entry $found {
        lassign $entry quality tau0 slope theta kp kq
        if {$quality < (1.0 - $slack) * $best} {
            continue
        }
        set largest 0.0
        foreach a $kp b $kq {
            set largest [expr {max($largest, abs(cos($theta) * $a + sin($theta) * $b))}]
        }
        lappend result [lreplace $entry 0 0 [expr {1.0 / $largest}]]
    }
    return $result
}

# Fit, quantize and select the code set of one range
proc weights::synthesize {range tables {verbose 0}} {
    variable fit_slack
    variable ripple_relaxed
    variable polish_sets
    variable tie_cost
    variable rounding_fits
    variable screened_sets
    variable descent_starts
    variable ranges
    variable delay_first
    variable delay_last
    variable delay_step
    variable slope_factors
    variable delays_kept
    variable neighbour_sets
    variable finalists
    variable fit_stride
    variable pi

    set limits [dict get $ranges $range]
    set centre [dict get $limits centre]
    set target_slope [dict get $limits target]
    set relax [expr {[info exists ripple_relaxed] ? $ripple_relaxed : 1.0}]
    set ripple_scale [expr {[dict get $limits ripple_scale] * $relax}]
    set table [dict get $tables typical]
    set setup [fit_setup $table 1]
    set inverse [dict get $setup inverse]

    # Scan tau0 for each fitted slope, with the best constant phase offset
    #
    # The weights are real, so a constant phase offset theta of the target
    # changes the fit. The power that the fit explains, with p and q the real
    # and imaginary correlations and K the inverse normal matrix, is
    # p'Kp cos^2 + 2 p'Kq sin cos + q'Kq sin^2, so its best theta is found in
    # closed form, and theta + pi gives the negated set.
    set candidates {}
    foreach factor $slope_factors {
        set slope [expr {$centre * $factor}]
        set found {}
        for {set tau0 $delay_first} {$tau0 <= $delay_last + 1e-9} {set tau0 [expr {$tau0 + $delay_step}]} {
            lassign [correlate $setup [target $tau0 $slope $fit_stride]] p q
            set kp [math::linearalgebra::matmul $inverse $p]
            set kq [math::linearalgebra::matmul $inverse $q]
            set pp [math::linearalgebra::dotproduct $p $kp]
            set rr [math::linearalgebra::dotproduct $q $kq]
            set pq [math::linearalgebra::dotproduct $p $kq]
            set theta [expr {atan2($pq, ($pp - $rr) / 2) / 2}]
            set quality [expr {($pp + $rr) / 2 + hypot(($pp - $rr) / 2, $pq)}]
            lappend found [list $quality $tau0 $slope $theta $kp $kq]
        }
        if {[info exists fit_slack]} {
            set found [by_response $found $fit_slack]
        }
        foreach entry [lrange [lsort -real -decreasing -index 0 $found] 0 $delays_kept-1] {
            lappend candidates $entry
        }
    }

    # Quantize each and measure at the nominal delay scale
    #
    # The fits that explain most of their target also try every choice
    # between the two nearest codes of each tap, since rounding each weight
    # on its own can miss the best set.
    set seen {}
    set ranked {}
    set leading [lrange [lsort -real -decreasing -index 0 $candidates] 0 $rounding_fits-1]
    foreach entry $candidates {
        lassign $entry quality tau0 slope theta kp kq
        foreach offset [list $theta [expr {$theta + $pi}]] {
            set weights [lmap a $kp b $kq {expr {cos($offset) * $a + sin($offset) * $b}}]
            if {$entry in $leading} {
                set choices [rounding_choices $weights $table]
            } else {
                set choices [list [quantize $weights $table]]
            }
            foreach choice $choices {
                set codes [canonical $choice]
                if {[dict exists $seen $codes]} {
                    continue
                }
                dict set seen $codes 1
                if {[catch {nominal_score $codes $table $centre $target_slope $ripple_scale} score]} {
                    continue
                }
                lappend ranked [list $score $codes $tau0 $slope $offset]
            }
        }
    }

    # Add every single-step change of the leading sets
    #
    # Rounding each weight on its own misses sets one LSB away that have
    # less ripple, so the neighbours of the best sets join the ranking.
    foreach entry [lrange [lsort -real -index 0 $ranked] 0 $neighbour_sets-1] {
        lassign $entry score codes tau0 slope offset
        foreach neighbour [neighbours $codes 1] {
            if {[dict exists $seen $neighbour]} {
                continue
            }
            dict set seen $neighbour 1
            if {[catch {nominal_score $neighbour $table $centre $target_slope $ripple_scale} neighbour_score]} {
                continue
            }
            lappend ranked [list $neighbour_score $neighbour $tau0 $slope $offset]
        }
    }
    if {$verbose} {
        puts "weights: range $range, [llength $candidates] fits, [llength $ranked] code sets"
    }

    # Rank the leading sets again on their three corners
    set scored {}
    foreach entry [lrange [lsort -real -index 0 $ranked] 0 $screened_sets-1] {
        lassign $entry score codes tau0 slope offset
        if {[catch {corner_score $codes $tables $range $relax} score]} {
            continue
        }
        dict set scored $codes [list $score $tau0 $slope $offset]
    }

    # Step from each of the leading sets to its best neighbour while that lowers the corner score
    #
    # The first ranking sees only the typical corner, so a better set can lie
    # a few LSBs from every one that the fits gave.
    foreach start [leading_sets $scored $descent_starts] {
        descend $start scored $tables $range $relax
    }

    # Score the leading sets and their neighbours with the ripple aim itself
    #
    # A line scored on its response searches with its ripple aim relaxed,
    # because the ripple gate leaves the search no way between basins. The
    # sets of highest response lie just past the aim, and one or two LSBs from
    # them lie sets inside it.
    if {$relax != 1.0} {
        set polished {}
        foreach codes [leading_sets $scored $polish_sets] {
            foreach candidate [concat [list $codes] [neighbours $codes 1] [neighbours $codes 2]] {
                if {[dict exists $polished $candidate] || [catch {corner_score $candidate $tables $range} score]} {
                    continue
                }
                dict set polished $candidate [lreplace [dict get $scored $codes] 0 0 $score]
            }
        }
        set scored $polished
    }
    if {$verbose} {
        puts "weights: range $range, [dict size $scored] sets scored on the three corners"
    }

    # Assess the best of them at every corner, delay scale and echo
    set assessed {}
    foreach codes [leading_sets $scored $finalists] {
        lassign [dict get $scored $codes] score tau0 slope offset
        if {[catch {check_sum $codes $table}] || [catch {assess $codes $tables $range} figures]} {
            continue
        }
        dict set figures tau0 $tau0
        dict set figures fitted_slope $slope
        dict set figures theta [expr {fmod($offset + 4 * $pi, 2 * $pi)}]
        lappend assessed [list [dict get $figures cost] [dict get $figures cost_sum] $codes $figures]
    }
    if {![llength $assessed]} {
        error "range $range: no code set passes the sum check and can be assessed"
    }

    # Among the sets within tie_cost of the best, take the one that a one-LSB error moves least
    set assessed [lsort -real -index 0 [lsort -real -index 1 $assessed]]
    set lowest [lindex $assessed 0 0]
    set best {}
    foreach entry $assessed {
        lassign $entry cost cost_sum codes figures
        if {$cost > $lowest + $tie_cost} {
            break
        }
        dict set figures lsb_sensitivity [lsb_sensitivity $codes $table]
        if {$best eq "" || [dict get $figures lsb_sensitivity] < [dict get [lindex $best 1] lsb_sensitivity]} {
            set best [list $codes $figures]
        }
    }
    return $best
}

# The count code sets of lowest score in a dict of scored sets, best first
proc weights::leading_sets {scored count} {
    set ranked [lsort -real -index 1 [lmap {codes entry} $scored {list $codes [lindex $entry 0]}]]
    return [lmap entry [lrange $ranked 0 $count-1] {lindex $entry 0}]
}

# Sets that differ from a set by one LSB on one tap (width 1) or on each of two taps (width 2)
proc weights::neighbours {codes width} {
    variable taps
    set values [lmap code $codes {signed $code}]
    set moves {}
    for {set j 0} {$j < $taps} {incr j} {
        foreach step {-1 1} {
            if {$width == 1} {
                lappend moves [list [list $j $step]]
                continue
            }
            for {set k [expr {$j + 1}]} {$k < $taps} {incr k} {
                foreach other {-1 1} {
                    lappend moves [list [list $j $step] [list $k $other]]
                }
            }
        }
    }
    set result {}
    foreach move $moves {
        set changed $values
        foreach change $move {
            lassign $change k step
            lset changed $k [expr {[lindex $changed $k] + $step}]
        }
        if {[llength [lmap value $changed {if {abs($value) > 15} {set value} else continue}]]} {
            continue
        }
        lappend result [canonical [lmap value $changed {list [expr {$value < 0}] [expr {abs($value)}]}]]
    }
    return $result
}

# Smallest magnitude of a response inside the band
proc weights::smallest_in_band {response {stride 1}} {
    variable band_low
    variable band_high
    set smallest Inf
    foreach point $response f [frequencies $stride] {
        if {$f >= $band_low * (1 - 1e-9) && $f <= $band_high * (1 + 1e-9)} {
            set smallest [expr {min($smallest, hypot([lindex $point 0], [lindex $point 1]))}]
        }
    }
    return $smallest
}

# Smallest in-band response against one full-scale tap at node 0, the choke left out
proc weights::smallest_relative {response table corner {scale 1.0}} {
    variable band_low
    variable band_high
    lassign [dict get $table 1,15] g_re g_im
    set gain [expr {hypot($g_re, $g_im)}]
    lassign [lindex [cached_columns $scale $corner 1] 0] c_re c_im
    set smallest Inf
    foreach point $response f [frequencies] a $c_re b $c_im {
        if {$f >= $band_low * (1 - 1e-9) && $f <= $band_high * (1 + 1e-9)} {
            set smallest [expr {min($smallest, hypot([lindex $point 0], [lindex $point 1]) / ($gain * hypot($a, $b)))}]
        }
    }
    return $smallest
}

# Largest move of the typical slope for a one-LSB error on any tap
proc weights::lsb_sensitivity {codes table} {
    variable taps
    lassign [measure [response $codes $table 1.0]] slope
    set largest 0.0
    for {set k 0} {$k < $taps} {incr k} {
        set value [signed [lindex $codes $k]]
        foreach step {-1 1} {
            set moved [expr {$value + $step}]
            if {abs($moved) > 15} {
                continue
            }
            set changed [lreplace $codes $k $k [list [expr {$moved < 0}] [expr {abs($moved)}]]]
            lassign [measure [response $changed $table 1.0]] changed_slope
            set largest [expr {max($largest, abs($changed_slope - $slope))}]
        }
    }
    return $largest
}

# Pick one of a set and its negation, which have the same group delay
#
# The largest code, the first of equals, is made negative. Without this a
# near tie between the two could flip the committed codes from one run to
# the next.
proc weights::canonical {codes} {
    set largest 0
    set sign 0
    foreach code $codes {
        lassign $code code_sign mag
        if {$mag > $largest} {
            set largest $mag
            set sign $code_sign
        }
    }
    if {$sign} {
        return $codes
    }
    return [lmap code $codes {
        lassign $code code_sign mag
        list [expr {$mag > 0 ? 1 - $code_sign : $code_sign}] $mag
    }]
}

# Codes as a word of 5 bits a tap, tap k in bits 5k+4 (sign) to 5k (magnitude)
proc weights::word {codes} {
    set word 0
    set k 0
    foreach code $codes {
        lassign $code sign mag
        set word [expr {$word | ((($sign << 4) | $mag) << (5 * $k))}]
        incr k
    }
    return [format %0*llX [expr {(5 * [llength $codes] + 3) / 4}] $word]
}

# First line of every generated file
#
# It names the tables by their place in the project, so that a copy built
# under build/ reads the same as the committed one. Files from provisional
# tables say so, to keep them out of the project.
proc weights::banner {prefix} {
    variable corners
    variable tap_table
    variable model_table
    variable provisional_input
    if {$provisional_input} {
        return "$prefix Generated by scripts/weights.tcl from provisional tables, not simulated. Do not commit."
    }
    set names [lmap corner $corners {string cat data/${tap_table}_$corner.tsv}]
    lappend names {*}[lmap corner $corners {string cat data/${model_table}_$corner.tsv}]
    return "$prefix Generated by scripts/weights.tcl from [join $names {, }]. Do not edit."
}

# Write a file through a temporary copy, so a failed run leaves the old one
proc weights::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
}

# Figures of a set in the order they are written and printed
proc weights::figure_names {} {
    return {
        slope slope_ps
        slope_error_pct slope_error_pct
        ripple ripple_ps
        ripple_nominal ripple_nominal_ps
        slope_low slope_low_ps
        slope_high slope_high_ps
        slope_0949 slope_scale_0949_ps
        slope_1000 slope_scale_1000_ps
        slope_1049 slope_scale_1049_ps
        ripple_echo ripple_echo_ps
        sum_ratio sum_ratio
        lsb_sensitivity lsb_sensitivity_ps
        response_db response_min_db
        balance_ps margin_balance_ps
    }
}

# Files that write_outputs writes, relative to its folder
proc weights::output_paths {} {
    variable ranges
    variable weight_table
    variable defaults
    set paths [lmap range [dict keys $ranges] {string cat benches/weights_range_$range.spice}]
    lappend paths rtl/$defaults.svh data/$weight_table.tsv
    return $paths
}

# Write the bench parameters, the RTL defaults and the weight table
proc weights::write_outputs {results out} {
    variable ranges
    variable taps
    variable weight_table
    variable defaults
    variable word
    variable range_suffix
    set last [expr {$taps - 1}]
    set bits [expr {5 * $taps}]

    foreach range [dict keys $ranges] {
        lassign [dict get $results $range] codes figures
        set text "[banner *]\n"
        append text "* Range [string toupper $range] signed codes, tap 0 to $last: [lmap code $codes {signed $code}]\n"
        append text "* Each code pin is tied to VDIG or VSS through 1 kohm.\n"
        set pins {}
        for {set k 0} {$k < $taps} {incr k} {
            lappend pins SIGN$k
        }
        for {set bit 0} {$bit < 4 * $taps} {incr bit} {
            lappend pins MAG$bit
        }

        # Continue the port list with 32 magnitude pins a line
        append text ".subckt weights_range_$range VDIG VSS [join [lrange $pins 0 $last]]\n"
        for {set first $taps} {$first < [llength $pins]} {incr first 32} {
            append text "+ [join [lrange $pins $first [expr {$first + 31}]]]\n"
        }
        set k 0
        foreach code $codes {
            lassign $code sign mag
            append text [format "rsign%d SIGN%d %s 1k\n" $k $k [expr {$sign ? "VDIG" : "VSS"}]]
            for {set bit 0} {$bit < 4} {incr bit} {
                set pin [expr {4 * $k + $bit}]
                append text [format "rmag%d MAG%d %s 1k\n" $pin $pin [expr {($mag >> $bit) & 1 ? "VDIG" : "VSS"}]]
            }
            incr k
        }
        append text ".ends weights_range_$range\n"
        write_file [file join $out benches weights_range_$range.spice] $text
    }

    set text "[banner //]\n"
    foreach range [dict keys $ranges] {
        set codes [lindex [dict get $results $range] 0]
        append text "// Range [string toupper $range] signed codes, tap 0 to $last: [lmap code $codes {signed $code}]\n"
    }
    foreach range [dict keys $ranges] {
        set codes [lindex [dict get $results $range] 0]
        set name ${word}_RANGE_[string toupper [string range $range 0 end-[string length $range_suffix]]]
        append text "localparam logic \[[expr {$bits - 1}]:0\] $name = $bits'h[word $codes];\n"
    }
    write_file [file join $out rtl $defaults.svh] $text

    set text "[banner #]\n"
    foreach range [dict keys $ranges] {
        set figures [lindex [dict get $results $range] 1]
        set line "# range $range target_ps [dict get $ranges $range target]"
        foreach {key name} [figure_names] {
            append line [format " %s %.4f" $name [dict get $figures $key]]
        }
        append line [format " tau0_ps %.1f fitted_slope_ps %.2f theta_rad %.4f" \
            [dict get $figures tau0] [dict get $figures fitted_slope] [dict get $figures theta]]
        append text $line\n
    }
    append text "range\ttap\tsign\tmag\tcode\n"
    foreach range [dict keys $ranges] {
        set k 0
        foreach code [lindex [dict get $results $range] 0] {
            append text "$range\t$k\t[join $code \t]\t[signed $code]\n"
            incr k
        }
    }
    write_file [file join $out data $weight_table.tsv] $text
}

# Read the committed codes of every range
proc weights::read_weights {path} {
    variable ranges
    variable taps
    set found {}
    foreach {row fields} [table_rows $path "weight table" {range tap sign mag code}] {
        lassign $fields range tap sign mag code
        if {[llength $fields] != 5 || $range ni [dict keys $ranges] || ![string is digit -strict $tap] || [scan $tap %d] >= $taps
                || $sign ni {0 1} || ![string is digit -strict $mag] || $mag > 15
                || $code ne [signed [list $sign [scan $mag %d]]]} {
            error "weight table [relative $path] line $row is garbled"
        }
        set tap [scan $tap %d]
        if {[dict exists $found $range,$tap]} {
            error "weight table [relative $path] has range $range tap $tap twice"
        }
        dict set found $range,$tap [list $sign [scan $mag %d]]
    }

    set result {}
    foreach range [dict keys $ranges] {
        set codes {}
        for {set k 0} {$k < $taps} {incr k} {
            if {![dict exists $found $range,$k]} {
                error "weight table [relative $path] has no range $range tap $k"
            }
            lappend codes [dict get $found $range,$k]
        }
        dict set result $range $codes
    }
    return $result
}

# Check a synthesized set against its own requirement
proc weights::check_set {range figures} {
    variable slope_tolerance
    variable ranges
    set problems {}
    if {[dict get $figures slope_error_pct] > 100 * $slope_tolerance} {
        lappend problems [format "slope error %.2f%%" [dict get $figures slope_error_pct]]
    }
    if {[dict get $figures ripple] >= [dict get $ranges $range ripple_max]} {
        lappend problems [format "ripple %.2f ps" [dict get $figures ripple]]
    }
    if {[llength $problems]} {
        error "range $range misses its requirement: [join $problems {, }]"
    }
}

# Synthesize every range of the line and write its generated files
proc weights::write {table_dir out} {
    variable ranges
    variable line
    variable provisional_input
    set started [clock milliseconds]
    set tables [read_tables $table_dir]
    puts "weights: $line, tap gain tables in [relative $table_dir]"
    if {$provisional_input} {
        puts "weights: $line has provisional tables, so its sets are marked as not simulated"
    }
    set results {}
    foreach range [dict keys $ranges] {
        lassign [synthesize $range $tables 1] codes figures
        puts [format "weights: range %s codes %s, slope %.1f ps (%.1f to %.1f), worst ripple %.1f ps, sum ratio %.3f" \
            $range [lmap code $codes {signed $code}] [dict get $figures slope] [dict get $figures slope_low] \
            [dict get $figures slope_high] [dict get $figures ripple] [dict get $figures sum_ratio]]
        describe $range $figures
        check_set $range $figures
        dict set results $range [list $codes $figures]
    }
    write_outputs $results $out
    foreach path [output_paths] {
        puts "weights: wrote [relative [file join $out $path]]"
    }
    puts [format "weights: %s took %.0f s" $line [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Print the figures of a chosen set at each corner and delay scale
proc weights::describe {range figures} {
    puts [format "weights: range %s slopes %.1f, %.1f and %.1f ps at typical, slow and fast, %.1f and %.1f ps at\
        delay scales 0.949 and 1.049" $range [dict get $figures slope_typical] [dict get $figures slope_slow] \
        [dict get $figures slope_fast] [dict get $figures slope_0949] [dict get $figures slope_1049]]
    puts [format "weights: range %s ripple %.1f ps worst, %.1f ps nominal, %.1f ps with the echo, smallest response\
        %.2f dB, %.2f dB against one full-scale tap" $range [dict get $figures ripple] [dict get $figures ripple_nominal] \
        [dict get $figures ripple_echo] [dict get $figures response_db] [dict get $figures response_relative_db]]
    puts [format "weights: range %s margins %.1f ps to the window at its nearer end, balanced within %.1f ps, sum ratio\
        %.3f, cost %.3f set by the %s" $range [dict get $figures margin] [dict get $figures balance_ps] \
        [dict get $figures sum_ratio] [dict get $figures cost] [dict get $figures binding]]
}

# Re-evaluate the committed codes of the line and check that they are current
proc weights::report {table_dir weights_path} {
    variable sum_limit
    variable ranges

    set tables [read_tables $table_dir]
    set committed [read_weights $weights_path]
    set names [dict keys $ranges]
    set problems {}
    foreach range $names {
        set codes [dict get $committed $range]
        puts "weights: range $range committed codes [lmap code $codes {signed $code}]"
        set figures($range) [assess $codes $tables $range]
        if {[dict get $figures($range) sum_ratio] > $sum_limit} {
            lappend problems [format "range %s sum ratio %.3f is above %.2f" \
                $range [dict get $figures($range) sum_ratio] $sum_limit]
        }
        lassign [synthesize $range $tables] fresh
        if {$fresh ne $codes} {
            lappend problems "range $range is stale, [relative $table_dir] gives [lmap code $fresh {signed $code}]"
        }
    }

    if {[llength $problems]} {
        error [join $problems "; "]
    }

    foreach {key name} {slope_error_pct slope_error ripple ripple} {
        foreach range $names {
            set unit [expr {$key eq "ripple" ? "ps" : "pct"}]
            puts [format "%s_%s_%s = %.4f" $name $range $unit [dict get $figures($range) $key]]
        }
    }
    foreach range $names {
        puts [format "ripple_nominal_%s_ps = %.4f" $range [dict get $figures($range) ripple_nominal]]
    }
    foreach range $names {
        puts [format "sum_ratio_%s = %.4f" $range [dict get $figures($range) sum_ratio]]
    }
    foreach range $names {
        foreach scale {0949 1000 1049} {
            puts [format "slope_%s_scale_%s_ps = %.4f" $range $scale [dict get $figures($range) slope_$scale]]
        }
        puts [format "slope_%s_low_ps = %.4f" $range [dict get $figures($range) slope_low]]
        puts [format "slope_%s_high_ps = %.4f" $range [dict get $figures($range) slope_high]]
    }
    foreach range $names {
        puts [format "ripple_echo_%s_ps = %.4f" $range [dict get $figures($range) ripple_echo]]
    }
    foreach range $names {
        puts [format "lsb_sensitivity_%s_ps = %.4f" $range [lsb_sensitivity [dict get $committed $range] [dict get $tables typical]]]
    }

    # Corner slopes and responses of the lines that print them
    variable report_response
    if {!$report_response} {
        return
    }
    foreach range $names {
        puts [format "slope_%s_ps = %.4f" $range [dict get $figures($range) slope]]
        foreach corner {slow fast} {
            puts [format "slope_%s_%s_ps = %.4f" $range $corner [dict get $figures($range) slope_$corner]]
        }
    }
    foreach range $names {
        puts [format "response_min_%s_db = %.4f" $range [dict get $figures($range) response_db]]
        puts [format "response_relative_%s_db = %.4f" $range [dict get $figures($range) response_relative_db]]
        puts [format "margin_balance_%s_ps = %.4f" $range [dict get $figures($range) balance_ps]]
    }
}

# Take the description of one line, dropping the tables, grid and columns of the last one
proc weights::use_line {name} {
    variable lines
    variable line
    variable freq_cache
    variable provisional_input
    variable band_low
    variable band_high
    if {![dict exists $lines $name]} {
        error "no line $name, expected one of [join [dict keys $lines] {, }]"
    }
    dict for {other description} $lines {
        foreach key [dict keys $description] {
            variable $key
            unset -nocomplain $key
        }
    }
    dict for {key value} [dict get $lines $name] {
        variable $key
        set $key $value
    }
    set line $name
    set provisional_input 0
    array unset freq_cache
    set_line_models {}

    # Read the group delay over this line's band
    set group_delay::band_low $band_low
    set group_delay::band_high $band_high
    set group_delay::span [expr {$band_high - $band_low}]
}

# Command line
proc weights::main {arguments} {
    variable root
    variable table_dir
    variable provisional_dir
    variable lines
    variable default_lines
    variable weight_table
    variable tap_table
    variable model_table
    variable corners

    set usage "usage: tclsh scripts/weights.tcl --write | --report | --provisional \[--line NAME\]... \[--tables DIR\] \[--out DIR\]"
    set mode {}
    set tables $table_dir
    set out {}
    set chosen {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --write - --report - --provisional {
                if {$mode ne ""} {
                    error "choose one of --write, --report and --provisional"
                }
                set mode $option
            }
            --tables - --out {
                if {![llength $arguments]} {
                    error "$option needs a folder"
                }
                set arguments [lassign $arguments folder]
                set [string range $option 2 end] [file normalize $folder]
            }
            --line {
                if {![llength $arguments]} {
                    error "--line needs one of [join [dict keys $lines] {, }]"
                }
                set arguments [lassign $arguments name]
                if {![dict exists $lines $name]} {
                    error "no line $name, expected one of [join [dict keys $lines] {, }]"
                }
                lappend chosen $name
            }
            default {
                error $usage
            }
        }
    }

    # Take the default lines unless some are named
    if {![llength $chosen]} {
        set chosen $default_lines
    }
    if {$out eq ""} {
        set out [expr {$mode eq "--provisional" ? $provisional_dir : $root}]
    }

    switch -- $mode {
        --write {
            foreach name $chosen {
                use_line $name
                write $tables $out
            }
        }
        --report {
            foreach name $chosen {
                use_line $name
                report $tables [file join $root data $weight_table.tsv]
            }
        }
        --provisional {
            if {$out eq $root} {
                error "provisional tables never go into [relative [file join $root data]]"
            }
            foreach name $chosen {
                use_line $name
                write_provisional [file join $out data]
                foreach corner $corners {
                    puts "weights: wrote [relative [file join $out data ${tap_table}_$corner.tsv]]\
                        and [relative [file join $out data ${model_table}_$corner.tsv]]"
                }
            }
        }
        default {
            error $usage
        }
    }
}

weights::use_line ddl

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {weights::main $::argv} message]} {
        puts stderr "weights: $message"
        exit 1
    }
}
