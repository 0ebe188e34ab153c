# Antenna check of the final layout

if {![info exists ::env(HOIRO_ODB)] || ![file isfile $::env(HOIRO_ODB)]} {
  puts "error: HOIRO_ODB names no file"
  exit 1
}
read_db $::env(HOIRO_ODB)
check_antennas -report_file $::env(HOIRO_ANTENNA_DETAILS)
