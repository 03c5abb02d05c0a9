read_db $::env(ODB)

# Fill cells go in after detailed routing, so the final database is checked afresh.
drt::check_drc -output_file $::env(DRC_REPORT)
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category == "NULL" } {
  error "check_drc left no DRC marker category"
}
set routing [$category getMarkerCount]

set antenna [check_antennas -report_file $::env(ANTENNA_REPORT)]
if { ![string is integer -strict $antenna] } {
  error "check_antennas returned '$antenna'"
}

puts "routing = $routing"
puts "antenna = $antenna"
