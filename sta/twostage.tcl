# Arrivals of sta/twostage.v, run by rudas/twostage.py:
#   sta -no_init -exit sta/twostage.tcl
# with RUDAS_LIBERTY (Liberty files, space-separated), RUDAS_NETLIST and RUDAS_SDC in the
# environment. Each line reads "rudas arrival PIN EDGE max|min PS".
foreach liberty $::env(RUDAS_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(RUDAS_NETLIST)
link_design twostage
foreach sdc $::env(RUDAS_SDC) {
    read_sdc $sdc
}

# OpenSTA 3.1.0 segfaults when an arrival property is asked for before timing is updated, so a
# report is run first and thrown away
report_checks > /dev/null

set arrivals {{gate/GCLK rise}}
foreach flop {f0 f1 f2 f3} {
    lappend arrivals [list $flop/QN rise] [list $flop/QN fall]
}
foreach arrival $arrivals {
    lassign $arrival pin edge
    foreach delay {max min} {
        puts "rudas arrival $pin $edge $delay [get_property [get_pins $pin] arrival_${delay}_${edge}]"
    }
}
