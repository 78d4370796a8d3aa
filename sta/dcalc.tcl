# Delay calculation of chosen cell arcs of a mapped design, run by rudas/derateinstances.py:
#   sta -no_init -exit sta/dcalc.tcl
# with RUDAS_LIBERTY (Liberty files, space-separated), RUDAS_NETLIST, RUDAS_TOP (the design's
# module), RUDAS_SDC (SDC files, space-separated) and RUDAS_ARCS (one "FROM TO" pin pair a line,
# instance/pin names) in the environment. For each pair and each of max and min, OpenSTA's
# report_dcalc (every arc from FROM to TO: the input slew, the output load, the table lookup) sits
# between a "rudas dcalc DELAY FROM TO" line and a "rudas end" line.
foreach liberty $::env(RUDAS_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(RUDAS_NETLIST)
link_design $::env(RUDAS_TOP)
foreach sdc $::env(RUDAS_SDC) {
    read_sdc $sdc
}
# the slews of the min and max analyses are those of a timed design
report_checks > /dev/null

foreach pair [split [string trim $::env(RUDAS_ARCS)] "\n"] {
    lassign $pair from to
    foreach delay {max min} {
        puts "rudas dcalc $delay $from $to"
        report_dcalc -from [get_pins $from] -to [get_pins $to] -$delay -digits 6
        puts "rudas end"
    }
}
