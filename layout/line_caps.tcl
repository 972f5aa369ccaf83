# Odd line node capacitors layout

source [file join [file dirname [info script]] common.tcl]
open_cell line_caps

# Capacitor sizes trimmed on the extracted cell for 450 fF at each port
set size_base 16.2
set size_collector 17.18

# Damping resistor: 50 um rppd stripes in parallel, B on each lower head, BC on each upper head
set stripes 2
set x_res 6.0
set pitch 2.4
for {set i 0} {$i < $stripes} {incr i} {
    set y [expr {2.0 + $i * $pitch}]
    box values [r $x_res] [r $y] [r $x_res] [r $y]
    magic::gencell sg13g2::rppd RD\[$i\] w 50 l 0.5 bar 0 guard 0
    select clear
    foreach x {7.5 8.5 9.5} {
        via via2 [expr {$x_res + 50 - $x}] [expr {$y + 0.19}]
        via via2 $x [expr {$y + 1.17}]
    }
}
set res_row [expr {2.0 + ($stripes - 1) * $pitch}]
set res_top [expr {$res_row + 1.36}]

# Head straps: BC on the west, B on the east
rect metal3 6.75 3.17 9.75 [expr {$res_top + 1.5}]
rect metal3 [expr {$x_res + 50 - 9.75}] 1.0 [expr {$x_res + 50 - 6.75}] [expr {$res_row + 0.6}]

# B to the west edge in metal4 below the stripes
set x_b [expr {$x_res + 50 - 8.25}]
via via3 $x_b 1.5 0.4
rect metal4 0 1.0 [expr {$x_b + 1.0}] 2.0

# Substrate tie east of the stripes for the resistors' body
set x_tie [expr {$x_res + 50 + 1.5}]
rect psd [expr {$x_tie - 0.55}] 1.5 [expr {$x_tie + 0.55}] [expr {$res_top + 0.3}]
rect psc [expr {$x_tie - 0.2}] 1.8 [expr {$x_tie + 0.2}] $res_top
via via1 $x_tie [expr {$res_top - 0.3}]
rect metal2 [expr {$x_tie - 0.15}] [expr {$res_top - 0.45}] [expr {$x_tie + 0.15}] [expr {$res_top + 3.0}]
stack $x_tie [expr {$res_top + 2.8}] metal2 metal5

# Capacitors in one row: base, P, N
set y_cap [expr {$res_top + 5.0 + $size_collector / 2.0 + 0.6}]
set x_cb [expr {$size_base / 2.0 + 0.6}]
set x_cp [expr {$x_cb + $size_base / 2.0 + $size_collector / 2.0 + 4.2}]
set x_cn [expr {$x_cp + $size_collector + 4.2}]
cmim CB $x_cb $y_cap $size_base
cmim CP $x_cp $y_cap $size_collector
cmim CN $x_cn $y_cap $size_collector

# BC up to the base capacitor's top plate
stack 8.25 [expr {$res_top + 0.8}] metal3 metal6
top_strap $x_cb $y_cap 8.25 [expr {$res_top + 0.8}]

# Bottom plates to a VSS bus below the row
set y_bus [expr {$res_top + 3.0}]
set east [expr {$x_cn + $size_collector / 2.0 + 0.6}]
rect metal5 [expr {$x_cb - 2.0}] [expr {$y_bus - 0.5}] [expr {$x_tie + 0.5}] [expr {$y_bus + 0.5}]
foreach xc [list $x_cb $x_cp $x_cn] size [list $size_base $size_collector $size_collector] {
    rect metal5 [expr {$xc + 2.0}] $y_bus [expr {$xc + 3.0}] [expr {$y_cap - $size / 2.0}]
}
set x_vss [expr {$x_tie - 2.0}]
via via4 $x_vss $y_bus 0.5
rect metal4 [expr {$x_vss - 0.25}] [expr {$y_bus - 0.25}] [expr {$x_vss + 0.25}] [expr {$y_bus + 0.25}]

# P and N up to the north edge
set north [expr {$y_cap + $size_collector / 2.0 + 4.5}]
foreach net {P N} xc [list $x_cp $x_cn] {
    set y [expr {$north - 1.5}]
    stack $xc $y metal4 metal6
    top_strap $xc $y_cap $xc $y
    rect metal4 [expr {$xc - 0.5}] [expr {$y - 0.5}] [expr {$xc + 0.5}] $north
    pin $net [expr {$xc - 0.5}] [expr {$north - 0.5}] [expr {$xc + 0.5}] $north
}
pin B 0 1.0 0.5 2.0
pin VSS [expr {$x_vss - 0.25}] [expr {$y_bus - 0.25}] [expr {$x_vss + 0.25}] [expr {$y_bus + 0.25}]

write_cell line_caps
