# Weight bank Icarus runs

set root [file normalize [file join [file dirname [info script]] ..]]
set usage "usage: tclsh scripts/logic_bench.tcl bench|reset ?FOLDER?"

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr $usage
    exit 2
}
switch -- [lindex $argv 0] {
    bench {
        set testbench weight_bank_tb
        set figure failures
    }
    reset {
        set testbench weight_bank_reset_tb
        set figure unknown_outputs
    }
    default {
        puts stderr $usage
        exit 2
    }
}

# work in the given folder, else the sign-off run's, else build/logic
if {[llength $argv] == 2} {
    set folder [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# check the inputs
set sources [list [file join $root benches $testbench.sv] [file join $root rtl weight_bank.sv]]
set weights [file join $root data weights.tsv]
foreach path [list {*}$sources [file join $root rtl weight_defaults.svh] $weights] {
    if {![file readable $path]} {
        puts stderr "logic_bench: missing $path"
        exit 1
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "logic_bench: $tool not found"
        exit 1
    }
}

# compile
set image [file join $folder $testbench.vvp]
file delete -force $image
puts "logic_bench: compiling $testbench into $folder"
if {[catch {exec iverilog -g2012 -Wall -I [file join $root rtl] -o $image {*}$sources 2>@1} message]} {
    puts $message
    puts stderr "logic_bench: iverilog failed"
    exit 1
}
if {$message ne ""} {
    puts $message
}

# run, passing every line through
set command [list vvp -n $image +weights=$weights +seed=1]
set channel [open |[concat $command [list 2>@1]] r]
set values {}
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    if {[regexp "^$figure = (\\S+)\$" $line -> value]} {
        lappend values $value
    }
}
if {[catch {close $channel} message]} {
    puts stderr "logic_bench: vvp failed: $message"
    exit 1
}

# the figure must appear exactly once, as a whole number
if {[llength $values] != 1 || ![string is entier -strict [lindex $values 0]]} {
    puts stderr "logic_bench: expected one line '$figure = N', found [llength $values]"
    exit 1
}
