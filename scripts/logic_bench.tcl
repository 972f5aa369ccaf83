# Weight bank Icarus runs

set root [file normalize [file join [file dirname [info script]] ..]]
set usage "usage: tclsh scripts/logic_bench.tcl bench|reset|bench16|reset16|bench_hb|reset_hb ?FOLDER?"

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr $usage
    exit 2
}
set rtl [list weight_bank.sv weight_bank16.sv weight_bank_hb.sv]
set defaults [list weight_defaults.svh weight_defaults16.svh weight_defaults_hb.svh]
switch -- [lindex $argv 0] {
    bench - bench16 - bench_hb {
        set testbench weight_bank_tb
        set figure failures
    }
    reset - reset16 - reset_hb {
        set testbench weight_bank_reset_tb
        set figure unknown_outputs
    }
    default {
        puts stderr $usage
        exit 2
    }
}

# the 16-tap bank and the hb line's are the same RTL and testbench under their own reset sets
set high_band 0
if {[string match *16 [lindex $argv 0]]} {
    set taps 16
    set weights_file weights16.tsv
} elseif {[string match *_hb [lindex $argv 0]]} {
    set taps 8
    set high_band 1
    set weights_file weights_hb.tsv
} else {
    set taps 8
    set weights_file weights.tsv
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
set sources [list [file join $root benches $testbench.sv] {*}[lmap name $rtl {file join $root rtl $name}]]
set weights [file join $root data $weights_file]
foreach path [list {*}$sources {*}[lmap name $defaults {file join $root rtl $name}] $weights] {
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
if {[catch {exec iverilog -g2012 -Wall -P$testbench.TAPS=$taps -P$testbench.HIGH_BAND=$high_band -I [file join $root rtl] -o $image {*}$sources 2>@1} message]} {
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
