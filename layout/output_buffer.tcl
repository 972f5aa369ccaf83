# Output buffer layout

source [file join [file dirname [info script]] common.tcl]
open_cell output_buffer 1

# Place a kit rppd turned a quarter turn, heads west and east of x y
proc rppd_turned {name x y w l} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move to [r [expr {$x - ($x2 - $x1) / 2.0}]] [r [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Strap a metal2 terminal of the given width straight to its track, with via2 across the track
proc strap {channel net x y width} {
    global track track_w
    set target $track($channel,$net)
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {min($y, $target)}] [expr {$x + $half}] [expr {max($y, $target)}]
    set via_half [expr {max(0.145, $track_w($channel,$net) / 2.0 - 0.05)}]
    rect via2 [expr {$x - $half}] [expr {$target - $via_half}] [expr {$x + $half}] [expr {$target + $via_half}]
    extent $channel,$net [expr {$x - $half}]
    extent $channel,$net [expr {$x + $half}]
}

# Stack every via from metal2 up to top metal 2 over a box; top metal 1 must enclose its vias by 0.42 um
proc riser {x1 y1 x2 y2 {from via2}} {
    rect metal6 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    set layers {via2 via3 via4 via5 via6}
    foreach layer [lrange $layers [lsearch $layers $from] end] {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# Place a kit npn13G2 (Nx = 1) with its emitter at x y, flipped when the collector faces down
proc npn {name x y flip} {
    set lly [expr {$flip ? $y - 3.71 : $y - 3.26}]
    box values [r [expr {$x - 3.28}]] [r $lly] [r [expr {$x - 3.28}]] [r $lly]
    getcell npn13G2
    if {$flip} {upsidedown}
    identify $name
    select clear
}

# Label an inner net on its spine so that the extracted netlist keeps its name
proc name_net {net} {
    global spine span
    lassign $span(spine,$net) low high
    set y [expr {($low + $high) / 2.0}]
    box values [r [expr {$spine($net) - 0.2}]] [r $y] [r [expr {$spine($net) + 0.2}]] [r [expr {$y + 0.4}]]
    label $net c metal4
}

# Size the tracks for 1 mA per um or less of DC current
array set net_width {VSS 3.0 EP 3.0 EN 3.0 E2P 3.0 E2N 3.0 FOUT 4.0 GN 0.5 IBIAS 0.3}

# Put each spine under the capacitor plate or landing that its net reaches
array set spine {
    INP 3.0 EP 8.25 EN 13.75 BP 45.0 INN 67.0 BN 90.0 VBO 125.0 CP 131.0 B2P 140.0 VSS 150.0
    E2P 160.0 C2P 184.0 C2N 189.5 CN 195.0 E2N 201.0 B2N 210.0 FOUT 229.0 VCC 244.0 B3 255.0
    GN 259.0 IBIAS 263.0 RFOUT 325.0
}

# Lay out the sinks in 20 um fingers, the width of the mirror diode's one finger. The kit's model gives a wider
# finger less current at the same gate voltage, so only equal fingers keep the mirror ratio. The lower line holds
# the first pair's tails about the diode, the upper line the second pair's, both centred under the VSS spine, and
# the follower sink takes the east end of both lines.
set finger 20.0
set pitch 2.5
set y1 25.5
set y2 [expr {$y1 + 24.0}]
set x_mirror 150.0
set x_follower 207.0
set sd_gap [expr {$finger / 2.0 + 0.4}]
set gate_gap [expr {$finger / 2.0 + 0.45}]
set tie_gap [expr {$finger / 2.0 + 1.4}]

# Share each line's VSS track between tails and follower; it takes 7 mA into the spine from the east
set net_width(VSS) 7.0
channel SD1 [expr {$y1 - $sd_gap}] down {VSS EP EN IBIAS}
channel SD3 [expr {$y1 - $sd_gap}] down {VSS FOUT}
channel SD2 [expr {$y2 + $sd_gap}] up {VSS E2P E2N}
channel SD4 [expr {$y2 + $sd_gap}] up {VSS FOUT}
set net_width(VSS) 0.5
channel G [expr {$y1 + $gate_gap}] up {GN IBIAS VSS}

# Alternate both sides over one half of a row and mirror it about the middle slots
proc sink_row {first second middle} {
    set half {}
    for {set i 0} {$i < 16} {incr i} {
        lappend half [expr {$i % 2 ? $second : $first}]
    }
    return [concat DUMMY $half $middle [lreverse $half] DUMMY]
}

array set count {}
proc sink_unit {slot x y flip sd_channel} {
    global count finger
    switch $slot {
        DUMMY {
            set name MDUMMY[incr count(DUMMY)]
            mos sg13_hv_nmos $name $x $y $finger 0.45 1 1 $flip
            mos_pins $x $y $finger 0.45 1 G VSS $sd_channel {VSS VSS} $flip
        }
        MN0 {
            mos sg13_hv_nmos MN0 $x $y $finger 0.45 1 1 $flip
            mos_pins $x $y $finger 0.45 1 G IBIAS $sd_channel {VSS IBIAS} $flip
        }
        default {
            lassign $slot device drain fingers
            set name $device\[[expr {[incr count($device)] - 1}]\]
            mos sg13_hv_nmos $name $x $y $finger 0.45 $fingers 1 $flip
            mos_pins $x $y $finger 0.45 $fingers G GN $sd_channel [list VSS $drain] $flip
        }
    }
}

# Place each row centred on the diode; each tail has 33 fingers, so its odd finger stands alone in the middle.
# The upper row, one slot shorter, falls half a slot over, so no gate drops meet.
set sink_rows [list \
    $y1 0 SD1 [sink_row {MTP EP 2} {MTN EN 2} {{MTP EP 1} MN0 {MTN EN 1}}] \
    $y2 1 SD2 [sink_row {MT2P E2P 2} {MT2N E2N 2} {{MT2P E2P 1} {MT2N E2N 1}}]]
foreach {y flip sd_channel row} $sink_rows {
    set x [expr {$x_mirror - ([llength $row] - 1) / 2.0 * $pitch}]
    foreach slot $row {
        sink_unit $slot $x $y $flip $sd_channel
        set x [expr {$x + $pitch}]
    }
}

# Place the follower sink's 41 units in both lines, the upper row half a slot over
set index 0
foreach y [list $y1 $y2] flip {0 1} sd_channel {SD3 SD4} units {21 20} {
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {$x_follower + ($i + $flip * 0.5) * $pitch}]
        mos sg13_hv_nmos MEF\[$index\] $x $y $finger 0.45 2 1 $flip
        mos_pins $x $y $finger 0.45 2 G GN $sd_channel {VSS FOUT} $flip
        incr index
    }
}

# Tie the substrate along both lines and between them, in the 3.1 um left between the two rows' gate landings:
# each finger is 20 um long, and its inner end lies 20.8 um from the outer ties (LU.b: 20 um at most)
set tie_west [expr {$x_mirror - 18 * $pitch - 4.0}]
set tie_east [expr {$x_follower + 20 * $pitch + 3.0}]
tie psc $tie_west $tie_east [expr {$y1 - $tie_gap}] SD1 VSS
tie psc $tie_west $tie_east [expr {$y2 + $tie_gap}] SD2 VSS
tie psc $tie_west $tie_east [expr {($y1 + $y2) / 2.0}] G VSS

# Draw the npn arrays in four rows of one device each, P N N P from the top, so both sides share a centroid
set yc3 82.5
set yc2 90.5
set yc1 104.25
set yc0 112.25
set rows [list $yc0 $yc1 $yc2 $yc3]
array set net_width {CP 1.5 C2P 1.5 VCC 2.0}
channel QC3 [expr {$yc3 - 1.4}] down {CP C2P VCC}
channel QB23 [expr {$yc3 + 1.4}] up {BP BN B2P B2N B3}
array set net_width {CN 3.0 C2N 3.0 VCC 4.0}
channel QC12 [expr {$yc2 + 1.4}] up {CN C2N VCC}
channel QB01 [expr {$yc1 + 1.4}] up {BN BP B2P B2N B3}
array set net_width {CP 3.0 C2P 3.0 VCC 2.0 FOUT 0.5 GN 0.3 INP 6.2 INN 6.2}
channel QC0 [expr {$yc0 + 1.4}] up {CP C2P VCC CN C2N FOUT GN BP BN B2P B2N INN INP}

# List each array's devices, columns and nets; the emitter track runs through its row
set arrays {
    {Q1 Q2 {75.0 82.2 89.4 96.6} {CP BP EP} {CN BN EN} 1.5}
    {Q4 Q5 {170.0 177.2} {C2P B2P E2P} {C2N B2N E2N} 1.5}
    {Q3 Q3 {240.0 247.2} {VCC B3 FOUT} {VCC B3 FOUT} 2.0}
}
set collector_channels {QC0 QC12 QC12 QC3}
set base_channels {QB01 QB01 QB23 QB23}
foreach row {0 1 2 3} {
    set tracks(E$row) {}
}
foreach array $arrays {
    lassign $array first second columns first_nets second_nets emitter_width
    foreach row {0 1 2 3} yc $rows {
        set flip [expr {$row % 2}]
        set side [expr {$flip ? -1 : 1}]
        if {$row == 0 || $row == 3} {
            set name $first
            lassign $first_nets collector base emitter
        } else {
            set name $second
            lassign $second_nets collector base emitter
        }
        set track(E$row,$emitter) $yc
        set track_w(E$row,$emitter) $emitter_width
        lappend tracks(E$row) $emitter
        foreach xc $columns {
            npn $name\[[expr {[incr count($name)] - 1}]\] $xc $yc $flip
            set y_collector [expr {$yc + $npn_collector_bar * $side}]
            rect via1 [expr {$xc - 0.6}] [expr {$y_collector - 0.145}] [expr {$xc + 0.6}] [expr {$y_collector + 0.145}]
            strap [lindex $collector_channels $row] $collector $xc $y_collector 1.2
            drop [lindex $base_channels $row] $base [expr {$xc - 0.5 * $side}] [expr {$yc - 1.14 * $side}]
            rect via2 [expr {$xc - 0.6}] [expr {$yc - 0.6}] [expr {$xc + 0.6}] [expr {$yc + 0.6}]
            extent E$row,$emitter $xc
        }
    }
}

# Lay the degeneration between the emitter tracks of rows 0 and 1 and of rows 2 and 3
proc degeneration {name x y w l top_channel top_net bottom_channel bottom_net} {
    rppd $name $x $y $w $l
    set head [expr {$l / 2.0 + 0.24}]
    strap $top_channel $top_net $x [expr {$y + $head}] [expr {$w - 0.14}]
    strap $bottom_channel $bottom_net $x [expr {$y - $head}] [expr {$w - 0.14}]
}
set y_deg01 [expr {($yc0 + $yc1) / 2.0}]
set y_deg23 [expr {($yc2 + $yc3) / 2.0}]
degeneration RDEG\[0\] 28.0 $y_deg01 25 0.5 E0 EP E1 EN
degeneration RDEG\[1\] 55.0 $y_deg01 25 0.5 E0 EP E1 EN
degeneration RDEG\[2\] 28.0 $y_deg23 25 0.5 E2 EN E3 EP
degeneration RDEG\[3\] 55.0 $y_deg23 25 0.5 E2 EN E3 EP
# RDEG2 and RS are trimmed on the extracted block, RDEG2 for the gain before layout and RS for the least S22
degeneration RDEG2 150.0 $y_deg01 4 0.66 E0 E2P E1 E2N

# Line up the resistor row, bottom heads into QC0, top heads into RT or up to the supply plane
set y_head 147.0
set y_turned 147.5
channel RT 150.4 up {VBO B3 RFOUT IBIAS}
set riser_low 153.5
set riser_high 156.5

proc upright {name x w l bottom_net top_net} {
    global y_head riser_high
    set y [expr {$y_head + $l / 2.0 + 0.24}]
    rppd $name $x $y $w $l
    set top [expr {$y + $l / 2.0 + 0.24}]
    strap QC0 $bottom_net $x $y_head [expr {$w - 0.14}]
    if {$top_net eq "VCC"} {
        set half [expr {($w - 0.14) / 2.0}]
        rect metal2 [expr {$x - $half}] $top [expr {$x + $half}] $riser_high
    } else {
        strap RT $top_net $x $top [expr {$w - 0.14}]
    }
}

proc turned {name x w l west_net east_net} {
    global y_turned
    rppd_turned $name $x $y_turned $w $l
    set head [expr {$l / 2.0 + 0.24}]
    strap QC0 $west_net [expr {$x - $head}] $y_turned 0.37
    strap RT $east_net [expr {$x + $head}] $y_turned 0.37
}

# Draw the terminations and both load pairs as matched segments, P N N P, with one riser each
foreach {base_x step w l names} {
    10.0 6.5 5 1.578 {RTP INP RTN INN}
    100.0 4.0 2.5 1.25 {RCP CP RCN CN}
    214.0 4.0 2.5 2.34 {RC2P C2P RC2N C2N}
} {
    lassign $names first first_net second second_net
    set x1 [expr {$base_x - $w / 2.0}]
    foreach slot {0 1 2 3} name [list $first\[0\] $second\[0\] $second\[1\] $first\[1\]] \
            net [list $first_net $second_net $second_net $first_net] {
        upright $name [expr {$base_x + $slot * $step}] $w $l $net VCC
    }
    set x2 [expr {$base_x + 3 * $step + $w / 2.0}]
    rect metal2 [expr {$x1 + 0.07}] [expr {$y_head + $l + 0.3}] [expr {$x2 - 0.07}] $riser_high
    riser [expr {$x1 + 0.07}] $riser_low [expr {$x2 - 0.07}] $riser_high
}

# Place the bias, base stopper, gate filter and series resistors
turned RBP 40.0 1 7.47 BP VBO
turned RBN 52.0 1 7.47 BN VBO
turned RB2P 146.0 1 7.47 B2P VBO
turned RB2N 158.0 1 7.47 B2N VBO
upright RB3 190.0 10 0.6 C2P B3
turned RG 280.0 1 19.1 GN IBIAS
upright RS 305.0 10 1.34 FOUT RFOUT

# Spread VCC in top metal 2 over the resistor row and feed it down the VCC spine
rect metal7 6.0 128.0 253.0 157.0
extent spine,VCC $riser_high
riser [expr {$spine(VCC) - 8.0}] $riser_low [expr {$spine(VCC) + 8.0}] $riser_high via4

# Draw each capacitor as two 25.8 um squares, bottom plate on the spine below, top plate to a landing west of it
set y_cap 172.5
set cap_size 25.8
foreach {name top bottom k} {CCP INP BP 0 CCN INN BN 2 CC2P CP B2P 4 CC2N CN B2N 6 CG GN VSS 8} {
    set xa [expr {19.0 + 32.0 * $k}]
    set xb [expr {$xa + 32.0}]
    cmim $name\[0\] $xa $y_cap $cap_size
    cmim $name\[1\] $xb $y_cap $cap_size
    rect metal5 [expr {$xa + 13.0}] [expr {$y_cap - 1.0}] [expr {$xb - 13.0}] [expr {$y_cap + 1.0}]
    set x_landing [expr {$xa - 16.0}]
    stack $x_landing $y_cap metal4 metal6
    top_strap $xb $y_cap $x_landing $y_cap
    if {$bottom ne "VSS"} {
        via via4 $spine($bottom) [expr {$y_cap - 10.0}] 0.5
        extent spine,$bottom [expr {$y_cap - 10.0}]
    }
    extent spine,$top $y_cap
}

# Take VSS up to the filter capacitor on a strap of its own from the top sink channel
set x_strap 275.0
extent SD4,VSS $x_strap
rect metal4 [expr {$x_strap - 1.5}] $track(SD4,VSS) [expr {$x_strap + 1.5}] [expr {$y_cap - 9.0}]
rect via3 [expr {$x_strap - 1.5}] [expr {$track(SD4,VSS) - 1.45}] [expr {$x_strap + 1.5}] [expr {$track(SD4,VSS) + 1.45}]
via via4 $x_strap [expr {$y_cap - 10.0}] 0.5

# Run the ports to their edges
foreach net {VBO VSS VCC IBIAS} {
    extent spine,$net 0.5
}
extent QC0,INP 0.15
extent QC0,INN 0.15
extent RT,RFOUT $spine(RFOUT)

# Widen the spines for their current, and double the supply spines in metal5 for 32 mA of VCC and 20 mA of VSS
set net_width(VCC) 11.34
set net_width(VSS) 7.0
set net_width(INP) 1.0
set net_width(INN) 1.0
set net_width(CP) 3.0
set net_width(CN) 3.0
set net_width(C2P) 3.0
set net_width(C2N) 3.0
set net_width(FOUT) 5.4
finish
foreach net {VCC VSS} {
    set half [expr {[track_width $net] * 0.75}]
    lassign $span(spine,$net) low high
    set top [expr {$net eq "VCC" ? $riser_low : $high + 0.5}]
    rect metal5 [expr {$spine($net) - $half}] 0.0 [expr {$spine($net) + $half}] $top
    rect via4 [expr {$spine($net) - $half}] 0.0 [expr {$spine($net) + $half}] 1.5
    rect via4 [expr {$spine($net) - $half}] [expr {$top - 1.5}] [expr {$spine($net) + $half}] $top
}

# Label the ports: INP and INN on the west edge, RFOUT on the east edge, supplies and bias on the south edge
foreach net {INP INN} {
    set y $track(QC0,$net)
    rect via3 0.0 [expr {$y - 3.0}] 4.0 [expr {$y + 3.0}]
    pin $net 0.0 [expr {$y - 3.0}] 4.0 [expr {$y + 3.0}]
}
lassign $span(spine,RFOUT) low high
pin RFOUT [expr {$spine(RFOUT) - 0.25}] [expr {$low - 0.5}] [expr {$spine(RFOUT) + 0.25}] $high
foreach net {VBO VSS VCC IBIAS} {
    set half [expr {max(0.25, [track_width $net] * 0.75)}]
    pin $net [expr {$spine($net) - $half}] 0.0 [expr {$spine($net) + $half}] 0.5
}

# Name the inner nets that the benches probe
foreach net {CP CN EP EN C2P C2N E2P E2N FOUT BP BN B2P B2N B3} {
    name_net $net
}

write_cell output_buffer
