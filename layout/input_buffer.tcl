# Input buffer layout

source [file join [file dirname [info script]] common.tcl]
open_cell input_buffer 1

# Stack via arrays from one metal up to another over a w by h area centred on x y
proc tower {x y w h from to} {
    set vias {via1 via2 via3 via4 via5}
    set start [lsearch {metal1 metal2 metal3 metal4 metal5} $from]
    set stop [lsearch {metal2 metal3 metal4 metal5 metal6} $to]
    for {set i $start} {$i <= $stop} {incr i} {
        set layer [lindex $vias $i]
        if {$layer eq "via5"} {
            # Top metal 1 must enclose TopVia1 by 0.42 um, more than Magic leaves
            set width [expr {max($w, 1.0)}]
            set height [expr {max($h, 1.0)}]
            rect metal6 [expr {$x - $width / 2.0 - 0.42}] [expr {$y - $height / 2.0 - 0.42}] \
                [expr {$x + $width / 2.0 + 0.42}] [expr {$y + $height / 2.0 + 0.42}]
        } else {
            set width $w
            set height $h
        }
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
}

# Label a net on its metal, without a port, so that extraction keeps the schematic's name.
# The label is a point, because Magic reads a label with an area back as a port once KLayout has
# rewritten the GDS, and the LEF then gains a pin.
proc net_label {net layer x y} {
    box values [r $x] [r $y] [r $x] [r $y]
    label $net c $layer
}

# Join a group of cap_cmim squares: top plates in top metal 1, bottom plates in metal5
proc join_plates {centres pitch} {
    foreach a $centres {
        lassign $a xa ya
        foreach b $centres {
            lassign $b xb yb
            if {abs($xb - $xa - $pitch) < 0.01 && abs($yb - $ya) < 0.01} {
                rect metal6 $xa [expr {$ya - 2.0}] $xb [expr {$ya + 2.0}]
                rect metal5 $xa [expr {$ya - 1.0}] $xb [expr {$ya + 1.0}]
            }
            if {abs($yb - $ya - $pitch) < 0.01 && abs($xb - $xa) < 0.01} {
                rect metal6 [expr {$xa - 2.0}] $ya [expr {$xa + 2.0}] $yb
                rect metal5 [expr {$xa - 1.0}] $ya [expr {$xa + 1.0}] $yb
            }
        }
    }
}

# Size the follower's current paths for 1 mA per um or less, fed from spines near the middle of the row
array set net_width {EMIT 4.5 VSS 4.0 VCC 6.5 VBIN 2.0}

# Place a metal4 spine for each net that joins channels or leaves on the south edge
array set spine {VBIN 7.0 VCC 93.0 EMIT 108.0 IBIAS 113.5 VSS 118.5}

puts "layout: sink row"

# Place the sink row: 32 units of two fingers with the mirror diode in the middle and a dummy at each end.
# Every finger is 10 um, the diode's whole width, because the kit's model gives 4 % less current per um on
# 20 um fingers than on 10 um ones, which would move the mirror ratio.
set finger 10.0
set finger_pitch [expr {0.45 + 0.38}]
set y_row 17.6
set y_top [expr {$y_row + $finger / 2.0 + 0.275}]
set y_d0 [expr {$y_row - $finger / 2.0 - 1.7}]
set y_d1 [expr {$y_top + 1.1}]
channel D0 $y_d0 down {EMIT VSS IBIAS}
channel D1 $y_d1 up {GN IBIAS VSS}
set x_row 70.5
set row [concat DUMMY [lrepeat 16 SINK] REF [lrepeat 16 SINK] DUMMY]
set x $x_row
array set count {}
foreach slot $row {
    switch $slot {
        DUMMY {
            set gate VSS; set strips {VSS VSS}; set fingers 1
            set name MDUMMY[incr count(DUMMY)]
        }
        REF {
            set gate IBIAS; set strips {VSS IBIAS}; set fingers 1
            set name MN0
        }
        SINK {
            set gate GN; set strips {VSS EMIT}; set fingers 2
            set name MN1\[[expr {[incr count(SINK)] - 1}]\]
        }
    }

    # Keep 0.54 um between neighbours whatever their finger count
    set half [expr {($fingers * $finger_pitch + 0.84) / 2.0}]
    set x [expr {$x + $half}]
    mos sg13_hv_nmos $name $x $y_row $finger 0.45 $fingers
    mos_pins $x $y_row $finger 0.45 $fingers D1 $gate D0 $strips
    set x [expr {$x + $half}]
}
set row_end $x
tie psc $x_row $row_end [expr {$y_d0 + 0.4}] D0 VSS
tie psc $x_row $row_end [expr {$y_top + 0.7}] D1 VSS

# Draw the gate filter resistor, IBIAS down to the D0 track and GN up to the D1 track
set x_rg 200.5
set y_rg 11.5
rppd RG $x_rg $y_rg 1 19.1
set y_rg_low [expr {$y_rg - 9.79}]
set y_rg_high [expr {$y_rg + 9.79}]
rect metal2 [expr {$x_rg - 0.2}] $track(D0,IBIAS) [expr {$x_rg + 0.2}] $y_rg_low
via via2 $x_rg $track(D0,IBIAS)
extent D0,IBIAS $x_rg
rect metal2 [expr {$x_rg - 0.2}] $track(D1,GN) [expr {$x_rg + 0.2}] $y_rg_high
via via2 $x_rg $track(D1,GN)
extent D1,GN $x_rg

# Draw CG as two squares, top plates on GN and bottom plates on VSS
set cg_size 25.8
set y_cg 17.0
set cg_centres [list [list 223.0 $y_cg] [list 251.0 $y_cg]]
set index 0
foreach centre $cg_centres {
    lassign $centre xc yc
    cmim CG\[$index\] $xc $yc $cg_size
    incr index
}
join_plates $cg_centres 28.0
set x_land 205.0
tower $x_land $track(D1,GN) 0.5 0.5 metal3 metal6
extent D1,GN $x_land
top_strap 223.0 $y_cg $x_land $track(D1,GN)
set y_vss_cg [expr {$track(D1,VSS) + 0.6}]
tower $x_land $y_vss_cg 1.0 1.0 metal3 metal5
rect metal5 [expr {$x_land - 0.5}] [expr {$y_vss_cg - 0.8}] 223.0 [expr {$y_vss_cg + 0.8}]
extent D1,VSS $x_land

puts "layout: follower"

# Place the follower's eight npn13G2 units side by side, emitters under one wide metal3 strip
set y_base [expr {$track(D1,VSS) + $track_w(D1,VSS) / 2.0 + 1.0}]
set yq [expr {$y_base + 4.6}]
set xq 29.0
set track(QB,BASE) $y_base
set track_w(QB,BASE) 0.5
set track(QE,EMIT) $yq
set track_w(QE,EMIT) 6.5
set track(QC,VCC) [expr {$yq + 7.41}]
set track_w(QC,VCC) 6.5
set tracks(QB) {BASE}
set tracks(QE) {EMIT}
set tracks(QC) {VCC}
for {set unit 0} {$unit < 8} {incr unit} {
    set xc [expr {$xq + $unit * 7.2}]
    box values [r [expr {$xc - 3.28}]] [r [expr {$yq - 3.26}]] [r [expr {$xc - 3.28}]] [r [expr {$yq - 3.26}]]
    getcell npn13G2
    identify Q1_$unit
    select clear
    # Take the collector up to the VCC track on a via bar and a 1.6 um strap
    set y_collector [expr {$yq + $npn_collector_bar}]
    rect via1 [expr {$xc - 0.8}] [expr {$y_collector - 0.145}] [expr {$xc + 0.8}] [expr {$y_collector + 0.145}]
    rect metal2 [expr {$xc - 0.8}] [expr {$y_collector - 0.145}] [expr {$xc + 0.8}] $track(QC,VCC)
    rect via2 [expr {$xc - 0.8}] [expr {$track(QC,VCC) - 1.0}] [expr {$xc + 0.8}] [expr {$track(QC,VCC) + 1.0}]
    extent QC,VCC $xc
    # Drop the emitter through a via2 array on the cell's own metal2 pad
    rect via2 [expr {$xc - 0.7}] [expr {$yq - 0.6}] [expr {$xc + 0.7}] [expr {$yq + 0.6}]
    extent QE,EMIT $xc
    drop QB BASE [expr {$xc - 0.5}] [expr {$yq - 1.14}]
}

# Draw RT to VBIN and RB to BASE, both with their top contact on the RFIN track
set y_rfin [expr {$y_base + 0.98}]
set x_rt 7.0
set x_rb 19.0
rppd RT $x_rt [expr {$y_rfin - 1.07}] 10 1.66
rppd RB $x_rb [expr {$y_rfin - 0.49}] 10 0.5
rect metal3 0 [expr {$y_rfin - 0.25}] [expr {$x_rb + 4.9}] [expr {$y_rfin + 0.25}]
foreach xr [list $x_rt $x_rb] {
    rect via2 [expr {$xr - 4.5}] [expr {$y_rfin - 0.145}] [expr {$xr + 4.5}] [expr {$y_rfin + 0.145}]
}
rect via2 [expr {$x_rb - 4.5}] [expr {$y_base - 0.145}] [expr {$x_rb + 4.5}] [expr {$y_base + 0.145}]
extent QB,BASE [expr {$x_rb - 4.5}]
set y_vbin [expr {$y_rfin - 2.14}]
rect via2 [expr {$x_rt - 4.5}] [expr {$y_vbin - 0.145}] [expr {$x_rt + 4.5}] [expr {$y_vbin + 0.145}]
rect metal3 [expr {$x_rt - 4.5}] [expr {$y_vbin - 0.145}] [expr {$x_rt + 4.5}] [expr {$y_vbin + 0.145}]
rect via3 [expr {$spine(VBIN) - 1.0}] [expr {$y_vbin - 0.145}] [expr {$spine(VBIN) + 1.0}] [expr {$y_vbin + 0.145}]
tower 0.5 $y_rfin 1.0 0.5 metal3 metal4
rect metal4 0 [expr {$y_rfin - 0.5}] 1.2 [expr {$y_rfin + 0.5}]

puts "layout: capacitor field"

# Fill the capacitor field: CD on VBIN, CDC on VCC and CC from EMIT to CPL, three columns each
set y_land [expr {$track(QC,VCC) + 5.5}]
set y_grid [expr {$y_land + 2.5}]
set pitch 31.5
set groups {CD 29 CDC 29 CC 27.3}
set column 0
foreach {group size} $groups {
    set centres {}
    set index 0
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            set xc [expr {15.1 + ($column + $i) * $pitch}]
            set yc [expr {$y_grid + 15.1 + $j * $pitch}]
            cmim $group\[$index\] $xc $yc $size
            lappend centres [list $xc $yc]
            incr index
        }
    }
    join_plates $centres $pitch
    set first($group) [lindex $centres 0]
    set column [expr {$column + 3}]
}

# Join the CD and CDC bottom plates, which are all on VSS
for {set j 0} {$j < 6} {incr j} {
    set yc [expr {$y_grid + 15.1 + $j * $pitch}]
    rect metal5 [expr {15.1 + 2 * $pitch}] [expr {$yc - 1.0}] [expr {15.1 + 3 * $pitch}] [expr {$yc + 1.0}]
}

# Land VBIN and VCC below the field, and take VSS into the CDC bottom plates
lassign $first(CD) xc yc
tower $spine(VBIN) $y_land 1.0 1.0 metal4 metal6
top_strap $xc $yc $spine(VBIN) $y_land
extent spine,VBIN $y_land
extent spine,VBIN 0
lassign $first(CDC) xc yc
tower $spine(VCC) $y_land 2.0 2.0 metal4 metal6
top_strap $xc $yc $spine(VCC) $y_land
extent spine,VCC $y_land
extent spine,VCC 0
tower $spine(VSS) $y_land 3.0 2.0 metal4 metal5
rect metal5 [expr {$spine(VSS) - 1.5}] [expr {$y_land - 1.0}] [expr {$spine(VSS) + 1.5}] [expr {$y_grid + 1.0}]
extent spine,VSS $y_land
extent spine,VSS 0
extent spine,IBIAS 0

# Take EMIT into the CC bottom plates
set x_emit_cc 200.0
extent QE,EMIT [expr {$x_emit_cc + 2.0}]
tower $x_emit_cc $yq 3.0 4.0 metal3 metal5
rect metal5 [expr {$x_emit_cc - 2.0}] [expr {$yq - 2.5}] [expr {$x_emit_cc + 2.0}] [expr {$y_grid + 2.0}]

# Place RS under the last CC column, CPL up to the top plates and LINE east to the edge
lassign $first(CC) xc yc
set x_rs [expr {$xc + 2 * $pitch}]
set y_rs [expr {$track(QC,VCC) - 1.0}]
rppd RS $x_rs $y_rs 10 1.27
set y_cpl [expr {$y_rs + 0.875}]
set y_line [expr {$y_rs - 0.875}]
rect via2 [expr {$x_rs - 4.5}] [expr {$y_cpl - 0.145}] [expr {$x_rs + 4.5}] [expr {$y_cpl + 0.145}]
rect metal3 [expr {$x_rs - 4.5}] [expr {$y_cpl - 0.145}] [expr {$x_rs + 4.5}] [expr {$y_cpl + 0.6}]
tower $x_rs [expr {$y_cpl + 0.3}] 3.0 1.0 metal3 metal6
top_strap $x_rs [expr {$y_grid + 15.1}] $x_rs [expr {$y_cpl + 0.3}]
set east [expr {15.1 + 8 * $pitch + 15.5}]
rect via2 [expr {$x_rs - 4.5}] [expr {$y_line - 0.145}] [expr {$x_rs + 4.5}] [expr {$y_line + 0.145}]
rect metal3 [expr {$x_rs - 4.5}] [expr {$y_line - 1.855}] $east [expr {$y_line + 0.145}]
rect via3 [expr {$east - 2.0}] [expr {$y_line - 1.855}] $east [expr {$y_line + 0.145}]

finish

# Label the ports: RFIN on the west edge, LINE on the east edge, the rest on their spines at the south edge
pin RFIN 0 [expr {$y_rfin - 0.25}] 0.5 [expr {$y_rfin + 0.25}]
pin LINE [expr {$east - 0.5}] [expr {$y_line - 1.6}] $east [expr {$y_line - 0.1}]
foreach net {VBIN IBIAS VCC VSS} {
    set half [expr {max(0.25, [track_width $net] * 0.75)}]
    pin $net [expr {$spine($net) - $half}] 0 [expr {$spine($net) + $half}] 0.5
}

# Label the nets that the benches probe
net_label EMIT metal3 [expr {$xq + 3.6}] $yq
net_label BASE metal3 [expr {$xq + 3.6}] $y_base

write_cell input_buffer
