# Timed paths of the mapped counter, run by rudas/paths.py:
#   sta -no_init -exit sta/paths.tcl
# with RUDAS_LIBERTY (Liberty files, space-separated), RUDAS_NETLIST and RUDAS_SDC (SDC files,
# space-separated, read in order: the counter's constraints, then a derate file if any) in the
# environment. For each flop's D pin, each edge and each of max and min, its paths are reported
# worst first (up to 100), each with every pin's edge, slew, load and arrival, the clock path
# through the clock gate expanded. Each report sits between a "rudas path DELAY EDGE PIN" line and a "rudas end" line.
foreach liberty $::env(RUDAS_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(RUDAS_NETLIST)
link_design counter
foreach sdc $::env(RUDAS_SDC) {
    read_sdc $sdc
}

set endpoints {}
foreach pin [all_registers -data_pins] {
    lappend endpoints [get_full_name $pin]
}
# -unconstrained: a D pin whose library has no hold check (CI's aged cut leaves hold out) still
# reports its min arrival, as an unconstrained path
foreach delay {max min} {
    foreach endpoint [lsort $endpoints] {
        foreach edge {rise fall} {
            puts "rudas path $delay $edge $endpoint"
            report_checks -path_delay $delay -${edge}_to [get_pins $endpoint] -format full_clock_expanded \
                -group_path_count 100 -endpoint_path_count 100 \
                -fields {slew cap input_pins} -digits 3 -no_line_splits -unconstrained
            puts "rudas end"
        }
    }
}
