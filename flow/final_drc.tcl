foreach name {ODB REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "final_drc: $name is not set"
    exit 1
  }
}
read_db $::env(ODB)
drt::check_drc -output_file $::env(REPORT)
puts "final_drc: done"
