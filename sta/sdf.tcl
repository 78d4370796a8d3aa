# The counter's SDF, run by rudas/pathcheck.py in two OpenSTA sessions:
#   sta -no_init -exit sta/sdf.tcl
# with RUDAS_LIBERTY, RUDAS_NETLIST, RUDAS_SDC and RUDAS_SDF in the environment. With
# RUDAS_SDF_STEP=write the session times the counter and writes RUDAS_SDF; with read a fresh
# session reads it back onto the netlist and reports what it annotated.
foreach liberty $::env(RUDAS_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(RUDAS_NETLIST)
link_design counter
if {$::env(RUDAS_SDF_STEP) == "write"} {
    read_sdc $::env(RUDAS_SDC)
    write_sdf -divider / -digits 4 $::env(RUDAS_SDF)
} elseif {$::env(RUDAS_SDF_STEP) == "read"} {
    read_sdf $::env(RUDAS_SDF)
    read_sdc $::env(RUDAS_SDC)
    report_annotated_delay -report_unannotated
    report_annotated_check -setup -hold -report_unannotated
} else {
    error "RUDAS_SDF_STEP is $::env(RUDAS_SDF_STEP), not write or read"
}
