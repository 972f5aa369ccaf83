# Schematic netlister

set root [file normalize [file dirname [info script]]/..]
set out [file join $root build netlists]
file mkdir $out

# xschem exits 1 with no netlist where HOME has no .xschem folder
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

foreach cell $argv {
    set schematic [file join $root xschem $cell.sch]
    set netlist [file join $out $cell.spice]
    file delete -force $netlist
    puts "netlist: $cell"
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $out -N $cell.spice $schematic >@ stdout 2>@ stderr
    if {![file exists $netlist]} {
        puts stderr "netlist: xschem wrote no netlist for $cell"
        exit 1
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $netlist has no .subckt $cell line"
        exit 1
    }
}
