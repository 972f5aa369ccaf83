# Weight bank through the OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root flow weight_bank config.mk]
set slack_script [file join $root flow weight_bank slack.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/flow.tcl ?FOLDER?"
    exit 2
}

# work in the given folder, else the sign-off run's, else build/flow
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build flow]
}
file mkdir $folder
set folder [file normalize $folder]

# check tools and inputs
if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow scripts"
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
foreach path [list $config $slack_script [file join $root rtl weight_bank.sv] [file join $root rtl weight_defaults.svh]] {
    if {![file readable $path]} {
        fail "missing $path"
    }
}

# Start from an empty run. Yosys's abc hangs under a long TMPDIR.
foreach stage_folder {logs objects reports results} {
    file delete -force [file join $folder $stage_folder]
}
set env(TMPDIR) /tmp
if {![info exists env(NUM_CORES)]} {
    set env(NUM_CORES) 2
}
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$folder]

# run the flow to the final report
set log_path [file join $folder flow.log]
set log [open $log_path w]
set started [clock seconds]
puts "flow: running the OpenROAD flow in $folder on $env(NUM_CORES) cores"
flush stdout
set channel [open |[concat $make [list finish 2>@1]] r]
while {[gets $channel line] >= 0} {
    puts $log $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
        puts "flow: stage $stage"
        flush stdout
    } elseif {[regexp {^\[ERROR} $line]} {
        puts $line
    }
}
close $log
if {[catch {close $channel} message]} {
    fail "the flow failed, see $log_path"
}
puts "flow: finished in [expr {[clock seconds] - $started}] s"

set logs [file join $folder logs ihp-sg13g2 weight_bank base]
set reports [file join $folder reports ihp-sg13g2 weight_bank base]
set results [file join $folder results ihp-sg13g2 weight_bank base]

# read a metric from one of the flow's JSON files
proc metric {path key} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "\"[string map {: \\:} $key]\"\\s*:\\s*(\[-+0-9.eE\]+)" $text -> value]
            || ![string is double -strict $value]} {
        fail "no $key in $path"
    }
    return $value
}

# cell count of the final design
set cells [metric [file join $logs 6_report.json] finish__design__instance__count__stdcell]
puts "flow: $cells standard cells, fill excluded"

# Routing violations are the detailed router's last DRC count and its
# antenna nets, and its DRC report must exist.
if {![file exists [file join $reports 5_route_drc.rpt]]} {
    fail "missing [file join $reports 5_route_drc.rpt]"
}
set route [file join $logs 5_2_route.json]
set drc_errors [metric $route detailedroute__route__drc_errors]
set antenna_nets [metric $route detailedroute__antenna__violating__nets]
puts "flow: $drc_errors routing DRC errors, $antenna_nets antenna nets"
puts "route_violations = [expr {int($drc_errors) + int($antenna_nets)}]"

# Slack at each corner alone, on the flow's final database, constraints and
# extraction, then against the flow's own worst over both corners.
set worst [dict create setup Inf hold Inf]
foreach corner {slow fast} {
    set variable [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$make -s print-$variable} printed]
            || ![regexp "^$variable: (.+)\$" [string trim $printed] -> liberty]} {
        fail "cannot read $variable from the flow"
    }
    set env(SLACK_CORNER) $corner
    set env(SLACK_LIBERTY) [string trim $liberty]
    set env(SLACK_RESULTS) $results
    set corner_log [file join $folder slack_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 $slack_script > $corner_log 2>@1}]} {
        fail "slack run at the $corner corner failed, see $corner_log"
    }
    set handle [open $corner_log]
    set text [read $handle]
    close $handle
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack_${corner}_ns = (\\S+)\$" $text line value]
                || ![string is double -strict $value]} {
            fail "no $check slack at the $corner corner in $corner_log"
        }
        puts $line
        if {$value < [dict get $worst $check]} {
            dict set worst $check $value
        }
    }
}

# The flow loads both corners at once, so its worst slack should match.
set final [file join $logs 6_report.json]
foreach check {setup hold} {
    set flow_value [metric $final finish__timing__${check}__ws]
    if {abs($flow_value - [dict get $worst $check]) > 0.025} {
        fail "$check slack [dict get $worst $check] ns differs from the flow's $flow_value ns"
    }
}
