# Worst slack of the routed bank at one corner

# check the settings from scripts/flow.tcl
foreach name {SLACK_CORNER SLACK_LIBERTY SLACK_RESULTS} {
    if {![info exists ::env($name)]} {
        puts stderr "slack: $name is not set"
        exit 1
    }
}
set corner $::env(SLACK_CORNER)
set results $::env(SLACK_RESULTS)

# load the final design with the flow's own constraints and extraction
foreach path $::env(SLACK_LIBERTY) {
    read_liberty $path
}
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# report both checks, failing where no path is timed
foreach {check minmax} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $minmax]]
    if {abs($slack) > 1e6} {
        puts stderr "slack: no timed $check path at the $corner corner"
        exit 1
    }
    puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
}
