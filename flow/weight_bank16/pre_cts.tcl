# Hold repair buffer cap

# Hold repair puts a delay cell on each of the 160 bank register loops, more
# than the resizer's default cap of 20 % of the instances, and the flow has no
# setting for the cap. Raise it by wrapping the flow's repair procedure.
rename repair_timing_helper repair_timing_helper_capped
proc repair_timing_helper {args} {
    repair_timing_helper_capped {*}$args -max_buffer_percent 40
}
