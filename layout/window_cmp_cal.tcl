# window_cmp_cal layout

# The recalibration comparator: window_cmp drawn at its narrow pair
set pair_width 2.5
set cell window_cmp_cal
source [file join [file dirname [info script]] window_cmp.tcl]
