# Datasheet characteristics table

package require csv

namespace eval datasheet {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Command benches get the netlist in their run folder too, but their figure is not a simulation of it
    variable command_views {
        weights     "synthesis model"
        model       "model against transistors"
        logic_bench "RTL"
        logic_reset "RTL"
        logic_bench16 "RTL"
        logic_reset16 "RTL"
        flow        "routed layout"
    }
}

proc datasheet::read_file {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read spec/values.csv into a dict of row name to a list of {where value unit netlist}
proc datasheet::read_values {path} {
    variable number

    set lines [split [string trimright [read_file $path "values file"]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path has header \"[lindex $lines 0]\", expected \"row,where,value,unit,netlist\""
    }
    set values {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path line $line_number has [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w+$} $row] || $where eq "" || ![regexp $number $value] || !(abs(double($value)) < 1e300)} {
            error "$path line $line_number is garbled: $line"
        }
        dict lappend values $row [list $where [expr {double($value)}] $unit $netlist]
    }
    if {![dict size $values]} {
        error "$path has no values"
    }
    return $values
}

# Read the status column of spec/table.md, keyed by the row's description
proc datasheet::read_status {path} {
    set status {}
    set line_number 0
    foreach line [split [read_file $path "table"] \n] {
        incr line_number
        if {$line_number <= 2 || [string trim $line] eq ""} {
            continue
        }
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "$path line $line_number has [llength $cells] cells, expected 8"
        }
        dict set status [lindex $cells 0] [lindex $cells 7]
    }
    return $status
}

# Rows of a configuration and its included files, in file order
proc datasheet::read_rows {path} {
    set rows {}
    set text [read_file $path "configuration"]
    set current {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> table]} {
            if {[dict size $current]} {
                lappend rows [check_row $current $path]
            }
            set current [expr {$table eq "spec" ? [dict create line $line_number] : {}}]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$key eq "include" && ![dict size $current]} {
            if {![regexp {^"([^"]+)"$} $value -> included]} {
                error "$path line $line_number: include is not one quoted path"
            }
            set rows [concat [read_rows $included] $rows]
            continue
        }
        if {![dict size $current] || $key ni {name figure about min max unit stretch samples}} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text_value]} {
            set value $text_value
        } elseif {![regexp {^(true|false|[-+0-9.eE]+)$} $value]} {
            error "$path line $line_number: cannot read $key = $value"
        }
        dict set current $key $value
    }
    if {[dict size $current]} {
        lappend rows [check_row $current $path]
    }
    return $rows
}

proc datasheet::check_row {row path} {
    foreach key {name figure about} {
        if {![dict exists $row $key]} {
            error "$path: the \[\[spec\]\] at line [dict get $row line] has no $key"
        }
    }
    return $row
}

# Least, typical and greatest value, and the conditions they were taken at
#
# Typical is the value at the plain typical corner, and stays empty for rows
# that were run only at other conditions or only as mismatch samples.
proc datasheet::summary {entries} {
    set values [lmap entry $entries {lindex $entry 1}]
    set sorted [lsort -real $values]
    set typical ""
    set corners {}
    set conditions {}
    set samples 0
    foreach entry $entries {
        lassign $entry where value
        set words [split $where]
        if {$where eq "typical"} {
            set typical $value
        }
        if {[lindex $words 0] ni $corners} {
            lappend corners [lindex $words 0]
        }
        if {[lindex $words 1] eq "sample"} {
            incr samples
        } elseif {[llength $words] > 1} {
            set extra [join [lrange $words 1 end]]
            if {$extra ni $conditions} {
                lappend conditions $extra
            }
        }
    }
    set where [join $corners ", "]
    if {$samples} {
        append where ", $samples mismatch samples"
    }
    if {[llength $conditions]} {
        append where " at [join $conditions {, }]"
    }
    return [dict create least [lindex $sorted 0] typical $typical greatest [lindex $sorted end] where $where]
}

# View of a bench's runs: model, schematic, or the cells that it placed extracted
proc datasheet::view {runs bench} {
    variable command_views

    set folders [lsort [glob -nocomplain -type d [file join $runs spec $bench *]]]
    if {![llength $folders]} {
        error "no run folder of bench $bench under $runs/spec"
    }
    if {[dict exists $command_views $bench]} {
        return [dict get $command_views $bench]
    }
    set netlist [file join [lindex $folders 0] cells.spice]
    if {![file isfile $netlist]} {
        error "bench $bench has no cells.spice in [lindex $folders 0]"
    }
    set text [read_file $netlist "netlist"]
    set extracted [lsort -unique [lmap {line name} [regexp -all -line -inline {^\* (\w+), extracted by Magic} $text] {
        set name
    }]]
    set cells [lmap {line name} [regexp -all -line -inline {^\.subckt (\w+)} $text] {set name}]

    # Name only the cells that the run places, because signoff supplies every cell of the library
    set deck [file join [lindex $folders 0] run.sp]
    if {![file isfile $deck]} {
        error "bench $bench has no run.sp in [lindex $folders 0]"
    }
    set placing "[read_file $deck "deck"]\n$text"
    set placed [lmap cell $cells {
        expr {[regexp -line "^\[xX+\].*\\s$cell\\s*\$" $placing] ? $cell : [continue]}
    }]
    set extracted [lmap cell $extracted {expr {$cell in $placed ? $cell : [continue]}}]
    set schematic [lsort -unique [lmap cell $placed {expr {$cell in $extracted ? [continue] : $cell}}]]
    if {![llength $extracted]} {
        return "schematic"
    }
    if {![llength $schematic]} {
        return [expr {[llength $extracted] == 1 ? "extracted [cell_words $extracted]" : "extracted core"}]
    }
    if {[llength $extracted] > 1} {
        return "extracted core, [cell_words $schematic] schematic"
    }
    return "extracted [cell_words $extracted]; [cell_words $schematic] schematic"
}

# Cell names as words, tap_cell as tap cell
proc datasheet::cell_words {cells} {
    return [join [lmap cell $cells {string map {_ " "} $cell}] ", "]
}

proc datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    set size [expr {abs($value)}]
    if {$size >= 10} {
        return [format %.1f $value]
    } elseif {$size >= 1} {
        return [format %.2f $value]
    }
    return [format %.3f $value]
}

proc datasheet::limit {row} {
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row min]} {
        return "[dict get $row min] min"
    } elseif {[dict exists $row max]} {
        return "[dict get $row max] max"
    }
    return ""
}

# Write the table as an RST list table
proc datasheet::table {rows values status runs label} {
    set lines {}
    lappend lines ".. Generated by scripts/datasheet_table.tcl from the run folder $runs ($label). Do not edit."
    lappend lines ""
    lappend lines "The figures below are from the run folder ``$runs``, made by $label."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines "   :widths: 34 8 8 8 10 5 12 15"
    lappend lines ""
    lappend lines "   * - Characteristic"
    foreach heading {Min Typ Max Limit Unit View Run} {
        lappend lines "     - $heading"
    }

    set missing {}
    foreach row $rows {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        set about [dict get $row about]
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            append about " (stretch)"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        if {![dict exists $values $name]} {
            lappend missing $name
            continue
        }
        set summary [summary [dict get $values $name]]
        set view [view $runs $bench]
        if {![dict exists $status [dict get $row about]]} {
            error "row $name has values but no line in spec/table.md"
        }
        lappend lines "   * - $about"
        lappend lines "     - [number [dict get $summary least]]"
        lappend lines "     - [number [dict get $summary typical]]"
        lappend lines "     - [number [dict get $summary greatest]]"
        lappend lines "     - [limit $row]"
        # Escape a unit of punctuation alone, which RST would read as a section line
        lappend lines "     - [regsub {^([[:punct:]]+)$} $unit {\\\1}]"
        lappend lines "     - $view"
        lappend lines "     - ``$bench``, [dict get $summary where]"
    }

    # List the rows that this run did not reach, by name
    if {[llength $missing]} {
        lappend lines ""
        lappend lines "The run did not reach these rows, so they have no figure here:\
            [join [lmap name $missing {string cat ``$name``}] {, }]."
    }

    # Print signoff's own status word for every row that is not plainly met
    set notes {}
    foreach row $rows {
        set about [dict get $row about]
        if {[dict exists $status $about] && ![string match "met*" [dict get $status $about]]} {
            lappend notes "``[dict get $row name]``: [dict get $status $about]"
        }
    }
    if {[llength $notes]} {
        lappend lines ""
        lappend lines "Rows that signoff did not report as met: [join $notes {; }]."
    }
    return [join $lines \n]\n
}

proc datasheet::main {arguments} {
    set runs build/signoff/ddl
    set config signoff/ddl.toml
    set out doc/characteristics.rst
    set label "signoff run signoff/ddl.toml"
    foreach {option value} $arguments {
        switch -- $option {
            --runs - --config - --out - --label {
                set [string range $option 2 end] $value
            }
            default {
                error "usage: tclsh scripts/datasheet_table.tcl \[--runs DIR\] \[--config FILE\] \[--label TEXT\] \[--out FILE\]"
            }
        }
    }
    if {[llength $arguments] % 2} {
        error "[lindex $arguments end] needs a value"
    }

    puts "datasheet_table: reading $config"
    set rows [read_rows $config]
    puts "datasheet_table: reading $runs/spec/values.csv and table.md"
    set values [read_values [file join $runs spec values.csv]]
    set status [read_status [file join $runs spec table.md]]

    # Refuse values of rows that the configuration does not hold
    set names [lmap row $rows {dict get $row name}]
    foreach name [dict keys $values] {
        if {$name ni $names} {
            error "values.csv has row $name, which is not in $config"
        }
    }

    set text [table $rows $values $status $runs $label]
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
    puts "datasheet_table: wrote $out with [dict size $values] of [llength $rows] rows"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
