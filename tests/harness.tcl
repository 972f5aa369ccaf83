# Script test harness

set cases [file join $root tests cases]
set tclsh [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nuthatch-[file rootname [file tail $argv0]]-[pid]]
file mkdir $scratch
set passed 0
set failed 0
set pi [expr {acos(-1.0)}]

# Run one test, which raises an error to fail
proc test {name body} {
    global passed failed
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "pass $name"
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Run a script and collect its exit status, output and messages
proc run {args} {
    global tclsh scratch
    set messages [file join $scratch stderr.txt]
    set status [catch {exec $tclsh {*}$args 2> $messages} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set handle [open $messages]
    set errors [read $handle]
    close $handle
    return [dict create status $status output $output errors $errors]
}

# Figures printed as name = number
proc figures {output} {
    set result {}
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# Expect a run to fail with a message that matches a pattern
proc expect_failure {result pattern} {
    expect {[dict get $result status] != 0} "exited with status 0"
    expect {[dict get $result errors] ne ""} "printed no message"
    expect {[regexp -nocase -- $pattern [dict get $result errors]]} \
        "message \"[string trim [dict get $result errors]]\" does not match \"$pattern\""
    expect {[dict size [figures [dict get $result output]]] == 0} "printed figures"
}

# Remove the scratch folder, print the count and fail on any failure
proc finish {} {
    global scratch passed failed
    file delete -force $scratch
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
