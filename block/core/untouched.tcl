# keep the resizer and port buffering off VPW and every TEL rail
source [file join [file dirname [info script]] .. checks.tcl]
set nets [ectel_tel_nets [ord::get_db_block]]
foreach net $nets {
  $net setDoNotTouch 1
}
puts "ectel: [llength $nets] TEL nets set dont_touch"
