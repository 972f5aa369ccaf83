# Shared drawing procedures of the layout scripts

set root [file normalize [file dirname [info script]]/..]

# Open a new top cell, with the kit's npn13G2 cell read as drawn where the block uses it, since Magic's own npn
# generator fails the DRC deck
proc open_cell {name {kit_cells 0}} {
    if {$kit_cells} {
        gds readonly true
        gds rescale false
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
    load $name
    snap internal
}

# Write the top cell into build/gds and leave Magic
proc write_cell {name} {
    global root
    set path [file join $root build gds $name.gds]
    file mkdir [file dirname $path]
    select top cell
    gds write $path
    puts "layout: wrote $path"
    quit -noprompt
}

# Centre of the 0.29 um collector via bar above (or below, flipped) an npn13G2's emitter: its Metal2 keeps 0.245 um
# from the cell's 1.85 um emitter pad, whose edge is 0.77 um from the emitter (Mn.e: 0.24 um beside a line wider
# than 0.39 um over more than 1 um)
set npn_collector_bar 1.16

proc r {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [r [expr {min($x1, $x2)}]] [r [expr {min($y1, $y2)}]] [r [expr {max($x1, $x2)}]] [r [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y {size 0.29}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a kit MOS with its origin at x y: gate contacts on top (or bottom when flipped), metal1 only
proc mos {type name x y w l nf {gates 1} {flip 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates $gates
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set top [expr {$w / 2.0 + 0.275}]
    if {$flip} {
        move to [r [expr {$x - $width / 2.0}]] [r [expr {$y - $top}]]
        upsidedown
    } else {
        move to [r [expr {$x - $width / 2.0}]] [r [expr {$y - $height + $top}]]
    }
    select clear
}

# Channels: each net of a channel has a metal3 track; metal2 drops reach it from devices.
# A net listed in net_width gets a wider track, and a spine half as wide again.
proc track_width {net} {
    global net_width
    return [expr {[info exists net_width($net)] ? $net_width($net) : 0.3}]
}

proc channel {name y direction nets} {
    global track tracks track_w
    set edge 0.45
    foreach net $nets {
        set track_w($name,$net) [track_width $net]
        set offset [expr {$edge + $track_w($name,$net) / 2.0}]
        set edge [expr {$edge + $track_w($name,$net) + 0.3}]
        if {$direction eq "down"} {
            set track($name,$net) [r [expr {$y - $offset}]]
        } else {
            set track($name,$net) [r [expr {$y + $offset}]]
        }
        lappend tracks($name) $net
    }
}

proc extent {key x} {
    global span
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    } else {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

# Drop from a metal1 pad at x y to the track of net in channel
proc drop {channel net x y {pad via1}} {
    global track
    set target $track($channel,$net)
    if {$pad ne ""} {
        via $pad $x $y
    }
    if {$y != $target} {
        rect metal2 [expr {$x - 0.1}] [expr {min($y, $target)}] [expr {$x + 0.1}] [expr {max($y, $target)}]
    }
    via via2 $x $target
    extent $channel,$net $x
}

# Terminals of a placed MOS: one gate net or one for each finger, and a net for each strip ("" for none)
proc mos_pins {x y w l nf gate_channel gate_nets sd_channel sd_nets {flip 0}} {
    set pitch [expr {$l + 0.38}]
    set side [expr {$flip ? -1 : 1}]
    set gate_y [expr {$y + $side * ($w / 2.0 + 0.19)}]
    set pad_y [expr {$y - $side * ($w / 2.0 - 0.12)}]
    foreach net $gate_nets finger [expr {[llength $gate_nets] == 1 ? 0 : [lsearch -all $gate_nets *]}] {
        set gate_x [expr {$x + ($finger - $nf / 2.0 + 0.5) * $pitch}]
        rect metal1 [expr {$gate_x - 0.145}] [expr {$gate_y - $side * 0.145}] [expr {$gate_x + 0.145}] [expr {$gate_y + $side * 0.25}]
        drop $gate_channel $net $gate_x $gate_y
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $sd_nets [expr {$i % [llength $sd_nets]}]]
        if {$net eq ""} continue
        drop $sd_channel $net [expr {$x + ($i - $nf / 2.0) * $pitch}] $pad_y
    }
}

# Substrate or well tie strip, dropped to a track at its left end
proc tie {type x1 x2 y channel net} {
    set implant [expr {$type eq "psc" ? "psd" : "nsd"}]
    rect $implant [expr {$x1 - 0.2}] [expr {$y - 0.35}] [expr {$x2 + 0.2}] [expr {$y + 0.35}]
    rect $type $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    drop $channel $net [expr {$x1 + 0.3}] $y
}

# Tracks to their spines, spines joined, each with its own x
proc finish {} {
    global tracks track span spine track_w
    foreach channel [array names tracks] {
        foreach net $tracks($channel) {
            if {![info exists span($channel,$net)]} continue
            lassign $span($channel,$net) low high
            set y $track($channel,$net)
            set half [expr {$track_w($channel,$net) / 2.0}]
            if {[info exists spine($net)]} {
                set low [expr {min($low, $spine($net))}]
                set high [expr {max($high, $spine($net))}]
                set spine_half [expr {max(0.2, [track_width $net] * 0.75)}]
                set via_half [expr {max(0.2, $half)}]
                rect via3 [expr {$spine($net) - $spine_half}] [expr {$y - $via_half}] \
                    [expr {$spine($net) + $spine_half}] [expr {$y + $via_half}]
                extent spine,$net $y
            }
            rect metal3 [expr {$low - 0.15}] [expr {$y - $half}] [expr {$high + 0.15}] [expr {$y + $half}]
        }
    }
    foreach net [array names spine] {
        if {![info exists span(spine,$net)]} continue
        lassign $span(spine,$net) low high
        set x $spine($net)
        set half [expr {max(0.25, [track_width $net] * 0.75)}]
        rect metal4 [expr {$x - $half}] [expr {$low - 0.5}] [expr {$x + $half}] [expr {$high + 0.5}]
    }
}

# Stack from metal2 up to top metal 1 at x y, stopping at the named layer
proc stack {x y from to} {
    set layers {via2 via3 via4 via5}
    set sizes {0.29 0.4 0.5 1.0}
    set start [lsearch {metal2 metal3 metal4 metal5} $from]
    set stop [lsearch {metal3 metal4 metal5 metal6} $to]
    for {set i $start} {$i <= $stop} {incr i} {
        via [lindex $layers $i] $x $y [lindex $sizes $i]
    }
}

# Place a kit rppd or cap_cmim centred on x y
proc rppd {name x y {w 20} {l 0.885}} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [r [expr {$x - ($x2 - $x1) / 2.0}]] [r [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc cmim {name x y size} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [r [expr {$x - ($x2 - $x1) / 2.0}]] [r [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Top plate strap in top metal 1 from the plate centre to a landing at x y
proc top_strap {xc yc x y} {
    rect metal6 [expr {min($xc, $x) - 0.82}] [expr {$y - 0.82}] [expr {max($xc, $x) + 0.82}] [expr {$y + 0.82}]
    rect metal6 [expr {$xc - 0.82}] [expr {min($yc, $y) - 0.82}] [expr {$xc + 0.82}] [expr {max($yc, $y) + 0.82}]
}

# Label a port on metal4 over the box
proc pin {net x1 y1 x2 y2} {
    box values [r $x1] [r $y1] [r $x2] [r $y2]
    label $net c metal4
    port make
}

# Row of vias from x1 to x2 at y, one every pitch
proc via_row {layer x1 x2 y {size 0.29} {pitch 0.6}} {
    set count [expr {max(1, int(floor(($x2 - $x1 - $size) / $pitch)) + 1)}]
    set start [expr {($x1 + $x2) / 2.0 - ($count - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        via $layer [expr {$start + $i * $pitch}] $y $size
    }
}

# Array of vias over a box
proc via_box {layer x1 y1 x2 y2 {size 0.29} {pitch 0.6}} {
    set count [expr {max(1, int(floor(($y2 - $y1 - $size) / $pitch)) + 1)}]
    set start [expr {($y1 + $y2) / 2.0 - ($count - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        via_row $layer $x1 $x2 [expr {$start + $i * $pitch}] $size $pitch
    }
}
