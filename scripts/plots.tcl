# Datasheet curves

source [file join [file dirname [file normalize [info script]]] weights.tcl]
source [file join [file dirname [file normalize [info script]]] datasheet_table.tcl]

namespace eval plots {
    variable corners {typical slow fast}
    variable ranges {a b}
    variable s21_rows {a a16 b16}
    variable figures {group_delay sparameters burst tap_gain model}
    variable burst_header {time v(slewed) v(load)}
    variable model_header {frequency_hz gd_model_ps gd_transistor_ps s21_model_db s21_transistor_db}
    variable colours {typical "#1f4e9a" slow "#2e8b57" fast "#c0392b"}
    variable terminal {set terminal pngcairo size 640,400 font "sans,10" noenhanced}
}

# Fitted line of group_delay::variation at every frequency, in ps
#
# The line passes through the mean delay at the mean band frequency, which is
# where group_delay::variation centres its least-squares fit.
proc plots::fitted_line {freqs delay} {
    set indices [group_delay::band_indices $freqs]
    set total 0.0
    foreach i $indices {
        set total [expr {$total + [lindex $freqs $i]}]
    }
    set centre [expr {$total / [llength $indices]}]
    set slope [expr {[dict get $delay gd_var_ps] / $group_delay::span}]
    set mean [dict get $delay gd_mean_ps]
    lmap f $freqs {expr {$mean + $slope * ($f - $centre)}}
}

# Write rows of numbers under a commented header
proc plots::write_dat {path header rows} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# [join $header]"
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.6g $value}] " "]
    }
    close $handle
    return $path
}

# Write one gnuplot script, run it and check that it drew its picture
proc plots::gnuplot {script png body} {
    variable terminal

    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set handle [open $script w]
    puts $handle $terminal
    puts $handle "set output '$png'"
    puts -nonewline $handle $body
    close $handle
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no picture $png"
    }
    puts "plots: wrote $png"
}

# Sweep of one line bench run
proc plots::sweep_path {runs range corner} {
    file join $runs spec line_$range $corner sparams.dat
}

# Group delay and fitted line of each range at each corner
proc plots::group_delay {runs data out} {
    variable corners
    variable ranges
    variable colours

    foreach range $ranges {
        set series {}
        foreach corner $corners {
            set path [sweep_path $runs $range $corner]
            puts "plots: reading $path"
            set sweep [group_delay::read_sweep $path]
            set freqs [dict get $sweep freq]
            set delay [group_delay::variation $freqs [dict get $sweep s21]]
            set fit [fitted_line $freqs $delay]
            set rows [lmap f $freqs tau [dict get $delay delay] line $fit {
                list [expr {$f / 1e9}] [expr {$tau * 1e12}] $line
            }]
            set dat [write_dat $data/group_delay_${range}_$corner.dat {frequency_ghz gd_ps fit_ps} $rows]
            set title [format "%s, %.1f ps" $corner [dict get $delay gd_var_ps]]
            set colour [dict get $colours $corner]
            lappend series "'$dat' using 1:2 with lines lw 2 lc rgb '$colour' title '$title'"
            lappend series "'$dat' using 1:((\$1 >= 1.5 && \$1 <= 4.5) ? \$3 : NaN) with lines dt 2 lc rgb '$colour' notitle"
        }

        # group_delay_a.png and group_delay_b.png, drawn by scripts/plots.tcl (make plots)
        set name group_delay_$range
        gnuplot $data/$name.gp $out/$name.png [string map [list @RANGE@ [string toupper $range] \
                @SERIES@ [join $series ", \\\n    "] @VIEW@ [datasheet::view $runs line_$range]] {
set title "Range @RANGE@ group delay, @VIEW@ (dashed: fitted line, 1.5 to 4.5 GHz)"
set xlabel "Frequency (GHz)"
set ylabel "Group delay (ps)"
set xrange [1.3:4.8]
set grid
set key top left
plot @SERIES@
}]
    }
}

# Magnitudes in dB of one sweep, frequency in GHz
proc plots::levels {path} {
    set sweep [group_delay::read_sweep $path]
    lmap f [dict get $sweep freq] s11 [dict get $sweep s11] s21 [dict get $sweep s21] s22 [dict get $sweep s22] {
        list [expr {$f / 1e9}] [group_delay::decibels $s11] [group_delay::decibels $s21] [group_delay::decibels $s22]
    }
}

# S21, S11 and S22 at typical, and S21 at every corner, of each range
proc plots::sparameters {runs data out} {
    variable corners
    variable ranges
    variable colours
    variable s21_rows

    foreach range $ranges {
        foreach corner $corners {
            set path [sweep_path $runs $range $corner]
            puts "plots: reading $path"
            write_dat $data/sparameters_${range}_$corner.dat {frequency_ghz s11_db s21_db s22_db} [levels $path]
        }

        # sparameters_a.png and sparameters_b.png, drawn by scripts/plots.tcl (make plots)
        # Draw the S21 limit on the ranges with an S21 row
        set dat $data/sparameters_${range}_[lindex $corners 0].dat
        set limits {-8 with lines dt 2 lc rgb "#c0392b" title "S11, S22 limit"}
        if {$range in $s21_rows} {
            set limits "-6 with lines dt 2 lc rgb \"#1f4e9a\" title \"S21 limit\", \\\n    $limits"
        }
        set name sparameters_$range
        gnuplot $data/$name.gp $out/$name.png [string map [list @RANGE@ [string toupper $range] @DAT@ $dat \
                @CORNER@ [lindex $corners 0] @LIMITS@ $limits @VIEW@ [datasheet::view $runs line_$range]] {
set title "Range @RANGE@ S-parameters, @CORNER@, @VIEW@"
set xlabel "Frequency (GHz)"
set ylabel "Magnitude (dB)"
set xrange [1.3:4.8]
set yrange [-50:5]
set grid
set key bottom right
set arrow from 1.5, graph 0 to 1.5, graph 1 nohead dt 3 lc rgb "gray50"
set arrow from 4.5, graph 0 to 4.5, graph 1 nohead dt 3 lc rgb "gray50"
plot '@DAT@' using 1:3 with lines lw 2 lc rgb "#1f4e9a" title "S21", \
    '@DAT@' using 1:2 with lines lw 2 lc rgb "#c0392b" title "S11", \
    '@DAT@' using 1:4 with lines lw 2 lc rgb "#2e8b57" title "S22", \
    @LIMITS@
}]

        # s21_corners_a.png and s21_corners_b.png, drawn by scripts/plots.tcl (make plots)
        set series {}
        foreach corner $corners {
            set colour [dict get $colours $corner]
            lappend series "'$data/sparameters_${range}_$corner.dat' using 1:3 with lines lw 2 lc rgb '$colour' title '$corner'"
        }
        set limits [expr {$range in $s21_rows ? ", \\\n    -6 with lines dt 2 lc rgb 'gray30' title 'limit'" : ""}]
        set name s21_corners_$range
        gnuplot $data/$name.gp $out/$name.png [string map [list @RANGE@ [string toupper $range] \
                @SERIES@ [join $series ", \\\n    "] @LIMITS@ $limits @VIEW@ [datasheet::view $runs line_$range]] {
set title "Range @RANGE@ S21 at each corner, @VIEW@"
set xlabel "Frequency (GHz)"
set ylabel "S21 (dB)"
set xrange [1.3:4.8]
set yrange [-8:4]
set grid
set key top right
set arrow from 1.5, graph 0 to 1.5, graph 1 nohead dt 3 lc rgb "gray50"
set arrow from 4.5, graph 0 to 4.5, graph 1 nohead dt 3 lc rgb "gray50"
plot @SERIES@@LIMITS@
}]
    }
}

# Burst input and output at typical
proc plots::burst {runs data out} {
    variable burst_header

    # Read the typical run only, because the datasheet shows that one
    set path [file join $runs spec burst typical burst.dat]
    puts "plots: reading $path"
    set rows [group_delay::read_columns $path $burst_header 1000]
    set dat [write_dat $data/burst_typical.dat {time_ns source_emf_mv output_mv} [lmap row $rows {
        lassign $row time source load
        list [expr {$time * 1e9}] [expr {$source * 1e3}] [expr {$load * 1e3}]
    }]]

    # burst.png, drawn by scripts/plots.tcl (make plots)
    gnuplot $data/burst.gp $out/burst.png [string map [list @DAT@ $dat @VIEW@ [datasheet::view $runs burst]] {
set title "Range A bursts at 2.0 and 4.0 GHz, typical, @VIEW@"
set xlabel "Time (ns)"
set ylabel "Voltage (mV)"
set xrange [0:12]
set yrange [-70:90]
set grid
set key top center
plot '@DAT@' using 1:2 with lines lw 1 lc rgb "gray50" title "source EMF, 30 ps edges", \
    '@DAT@' using 1:3 with lines lw 1 lc rgb "#1f4e9a" title "RFOUT into 50 ohm"
}]
}

# Gain against signed code, -15 to 15, with sign 1 read as negative
proc plots::tap_rows {table} {
    set rows {}
    for {set code -15} {$code <= 15} {incr code} {
        lassign [dict get $table [expr {$code < 0}],[expr {abs($code)}]] re im
        lappend rows [list $code $re $im]
    }
    return $rows
}

# Tap gain against signed code at each corner
proc plots::tap_gain {tables data out} {
    variable corners
    variable colours

    set series {}
    foreach corner $corners {
        set path [file join $tables tap_gain_$corner.tsv]
        puts "plots: reading $path"
        set rows [tap_rows [weights::read_table $path]]
        set dat [write_dat $data/tap_gain_$corner.dat {code gain_re gain_im} $rows]
        set colour [dict get $colours $corner]
        lappend series "'$dat' using 1:2 with linespoints pt 7 ps 0.5 lw 2 lc rgb '$colour' title '$corner, real'"
        lappend series "'$dat' using 1:3 with lines dt 2 lc rgb '$colour' title '$corner, imaginary'"
    }

    # tap_gain.png, drawn by scripts/plots.tcl (make plots)
    gnuplot $data/tap_gain.gp $out/tap_gain.png [string map [list @SERIES@ [join $series ", \\\n    "]] {
set title "Tap gain (OUTP - OUTN)/BASE at 3 GHz, extracted tap cell"
set xlabel "Signed code (SIGN = 1 negative)"
set ylabel "Gain"
set xrange [-15.5:15.5]
set xtics 5
set grid
set key top right
plot @SERIES@
}]
}

# Model against transistors, group delay and S21
proc plots::model {runs data out} {
    variable corners
    variable colours
    variable model_header

    set delay_series {}
    set gain_series {}
    foreach corner $corners {
        set path [file join $runs spec model $corner model_line.dat]
        puts "plots: reading $path"
        set rows [group_delay::read_columns $path $model_header 31]
        set dat [write_dat $data/model_$corner.dat {frequency_ghz gd_model_ps gd_transistor_ps s21_model_db s21_transistor_db} \
            [lmap row $rows {lreplace $row 0 0 [expr {[lindex $row 0] / 1e9}]}]]
        set colour [dict get $colours $corner]
        lappend delay_series "'$dat' using 1:3 with lines lw 2 lc rgb '$colour' title '$corner, transistors'"
        lappend delay_series "'$dat' using 1:2 with lines dt 2 lw 2 lc rgb '$colour' title '$corner, model'"
        lappend gain_series "'$dat' using 1:5 with lines lw 2 lc rgb '$colour' title '$corner, transistors'"
        lappend gain_series "'$dat' using 1:4 with lines dt 2 lw 2 lc rgb '$colour' title '$corner, model'"
    }

    # model_group_delay.png, drawn by scripts/plots.tcl (make plots)
    gnuplot $data/model_group_delay.gp $out/model_group_delay.png [string map [list @SERIES@ [join $delay_series ", \\\n    "]] {
set title "Range A group delay, Verilog-A model against transistors"
set xlabel "Frequency (GHz)"
set ylabel "Group delay (ps)"
set grid
set key top left
plot @SERIES@
}]

    # model_s21.png, drawn by scripts/plots.tcl (make plots)
    gnuplot $data/model_s21.gp $out/model_s21.png [string map [list @SERIES@ [join $gain_series ", \\\n    "]] {
set title "Range A S21, Verilog-A model against transistors"
set xlabel "Frequency (GHz)"
set ylabel "S21 (dB)"
set grid
set key bottom left
plot @SERIES@
}]
}

proc plots::main {arguments} {
    variable corners
    variable ranges
    variable figures

    set runs build/signoff/ddl
    set data build/plots
    set out doc/plots
    set tables data
    set chosen {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --runs - --data - --out - --tables - --corners - --ranges {
                if {![llength $arguments]} {
                    error "$option needs a value"
                }
                set arguments [lassign $arguments value]
                set [string range $option 2 end] $value
            }
            default {
                if {$option ni $figures} {
                    error "unknown figure or option \"$option\" (figures: [join $figures {, }])"
                }
                lappend chosen $option
            }
        }
    }
    if {![llength $chosen]} {
        set chosen $figures
    }
    if {![file isdirectory $runs]} {
        error "no run folder $runs"
    }
    file mkdir $data $out

    # Draw every chosen figure, then fail if any of them could not be drawn
    set failed {}
    foreach figure $chosen {
        set source [expr {$figure eq "tap_gain" ? $tables : $runs}]
        puts "plots: $figure from $source"
        if {[catch {$figure $source $data $out} message]} {
            puts stderr "plots: $figure failed: $message"
            lappend failed $figure
        }
    }
    if {[llength $failed]} {
        error "[llength $failed] of [llength $chosen] figures failed: [join $failed {, }]"
    }
    puts "plots: [llength $chosen] figures drawn into $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
