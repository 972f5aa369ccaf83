# Weight bank code pins in ngspice

set root [file normalize [file join [file dirname [info script]] ..]]
set usage "usage: tclsh tests/weight_bank_pins.tcl ?8|16? ?FOLDER?"

if {[llength $argv] > 2} {
    puts stderr $usage
    exit 2
}
set tap_counts {8 16}
if {[llength $argv] >= 1} {
    set tap_counts [lindex $argv 0]
    if {$tap_counts ni {8 16}} {
        puts stderr $usage
        exit 2
    }
}
if {[llength $argv] == 2} {
    set folder [lindex $argv 1]
} else {
    set folder [file join $root build weight_bank_pins]
}
file mkdir $folder
set folder [file normalize $folder]

foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "weight_bank_pins: $tool not found"
        exit 1
    }
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Signed codes of one range from a weights table, tap 0 first
proc expected_codes {path range} {
    set codes [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^#} $line] || [llength $line] != 5 || [lindex $line 0] ne $range} {
            continue
        }
        dict set codes [lindex $line 1] [lindex $line 4]
    }
    set result {}
    for {set tap 0} {$tap < [dict size $codes]} {incr tap} {
        if {![dict exists $codes $tap]} {
            error "$path gives no tap $tap of range $range"
        }
        lappend result [dict get $codes $tap]
    }
    return $result
}

# Copy an include into the run folder with $ROOT set, as signoff does
proc place_include {name} {
    global root folder
    set text [string map [list \$ROOT $folder/root] [read_file [file join $root benches $name]]]
    write_file [file join $folder root benches $name] $text
}

# Mirror the project's rtl and benches folders under the run folder, so that
# both the deck's includes and the Icarus runs inside them find their files
file mkdir [file join $folder root benches]
file delete -force [file join $folder root rtl]
file copy [file join $root rtl] [file join $folder root rtl]
file copy -force [file join $root benches weight_bank_levels.sv] [file join $folder root benches]
foreach name {weight_bank_pins.spice weight_bank_pins16.spice weight_bank_levels.spice
        weight_bank_levels16.spice weight_bank_codes.spice} {
    place_include $name
}

set failures 0
foreach taps $tap_counts {
    if {$taps == 8} {
        set pins_name weight_bank_pins
        set levels_name weight_bank_levels.spice
        set table [file join $root data weights.tsv]
        set ranges {a b}
    } else {
        set pins_name weight_bank_pins16
        set levels_name weight_bank_levels16.spice
        set table [file join $root data weights16.tsv]
        set ranges {a16 b16}
    }
    set pins {}
    for {set k 0} {$k < $taps} {incr k} {
        lappend pins sign$k
    }
    for {set k 0} {$k < 4 * $taps} {incr k} {
        lappend pins mag$k
    }

    foreach range_level {0 1} range [lrange $ranges 0 1] {
        set run [file join $folder taps${taps}_range$range_level]
        file delete -force $run
        file mkdir $run
        puts "weight_bank_pins: $taps taps, RANGE = $range_level, in $run"
        flush stdout

        # Write the deck: 1 kohm pins into 20 fF loads
        set deck "weight_bank_pins: $taps-tap code pins at RANGE = $range_level\n\n"
        append deck ".param vdig = 1.2\n"
        append deck ".include $folder/root/benches/$pins_name.spice\n\n"
        append deck ".csparam range_level = $range_level\n"
        append deck ".csparam vdig_level = {vdig}\n"
        append deck "xcodes 0 [join $pins] $pins_name\n"
        foreach pin $pins {
            append deck "c$pin $pin 0 20f\n"
        }
        append deck ".include $folder/root/benches/$levels_name\n"
        append deck ".include $folder/root/benches/weight_bank_codes.spice\n"
        append deck ".end\n"
        write_file [file join $run deck.sp] $deck

        # Run ngspice in the run folder, where the includes compile the bank
        set log [file join $run run.log]
        set status [catch {exec sh -c "cd [list $run] && ngspice -b deck.sp > run.log 2>&1"}]
        set text [read_file $log]
        set errors [regexp -all -line {^Error|error:|FATAL} $text]
        if {$status != 0 || $errors > 0} {
            puts "weight_bank_pins: ngspice or Icarus failed, see $log"
            incr failures
            continue
        }

        # Check the figure and the decoded codes
        if {![regexp -line {^code_pin_errors = (\S+)$} $text -> pin_errors]} {
            puts "weight_bank_pins: no code_pin_errors in $log"
            incr failures
            continue
        }
        puts "code_pin_errors = $pin_errors"
        if {$pin_errors != 0} {
            incr failures
        }
        set last [expr {$taps - 1}]
        if {![regexp -line "^weight bank codes from tap 0 to tap $last: (.*)\$" $text -> codes]} {
            puts "weight_bank_pins: no decoded codes in $log"
            incr failures
            continue
        }
        set codes [lmap code $codes {expr {int($code)}}]
        set expected [expected_codes $table $range]
        puts "weight_bank_pins: codes $codes"
        if {$codes ne $expected} {
            puts "weight_bank_pins: expected $expected from $table"
            incr failures
        }
    }
}

puts "failures = $failures"
exit [expr {$failures > 0}]
