# Final timing at one corner

foreach name {STA_ODB STA_SDC STA_LIB STA_RULES STA_RC_FACTOR STA_SPEF} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

# Load the routed design with one corner's Liberty
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Extract with the corner's RC scale
# The platform's rules hold one nominal model, so the slow corner scales it up and the fast one down.
set factor $::env(STA_RC_FACTOR)
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
extract_parasitics -ext_model_file $::env(STA_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

# Report the checks
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
