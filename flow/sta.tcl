# Routed timing of lemclk_ctrl at both library corners with the 5 % derate
# Run by ORFS (make run RUN_SCRIPT=...), which exports RESULTS_DIR, the Liberty lists and LEMCLK_SDC_FILE.
set results $::env(RESULTS_DIR)

define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(LEMCLK_SDC_FILE)

# The flow writes its OpenRCX extraction of the routed nets, and both corners take it.
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $side -corner $corner -sort_by_slack] 0]
    if {$path eq ""} {
      error "no $check path at the $corner corner"
    }
    puts [format "lemclk_slack %s %s %.4f ns" $check $corner [expr {[$path slack] * 1e9}]]
  }
}
