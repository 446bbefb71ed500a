# ============================================================================
# sta.tcl   Routed timing of ocola_cal at one corner
# ============================================================================
# Run by run.py with LIBERTY, ODB, SDC, SPEF and REPORT set

read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]

# The SDC holds the same derates, but the figures must carry them whatever
# the SDC says.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

read_spef $::env(SPEF)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

set report $::env(REPORT)
check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $report

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
