# Timing of the routed engine at one corner

foreach name {HOIRO_LIBERTY HOIRO_ODB HOIRO_SPEF HOIRO_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "error: $name is not set"
    exit 1
  }
  foreach path $::env($name) {
    if {![file isfile $path]} {
      puts "error: $name names $path, which is no file"
      exit 1
    }
  }
}

# Load the layout, its parasitics and the constraints
foreach path $::env(HOIRO_LIBERTY) {
  read_liberty $path
}
read_db $::env(HOIRO_ODB)
read_spef $::env(HOIRO_SPEF)
set ::clock_tree_built 1
read_sdc $::env(HOIRO_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
