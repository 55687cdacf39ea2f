# Routed timing at one corner

# Load one corner, the routed design and its parasitics
read_liberty $::env(BATON_TIMING_LIB)
read_db $::env(BATON_TIMING_ODB)
read_spef $::env(BATON_TIMING_SPEF)
read_sdc $::env(BATON_TIMING_SDC)
set_propagated_clock [all_clocks]

# Stop on unclocked registers or unconstrained endpoints, which no slack would show
if {![check_setup -verbose]} {
    puts stderr "flow_timing: check_setup failed"
    exit 1
}

# Report the units and the worst path of every group
report_units
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
