# keep the resizer and port buffering off VPW and every TEL rail
source [file join [file dirname [info script]] .. checks.tcl]
foreach net [ectel_tel_nets [ord::get_db_block]] {
  $net setDoNotTouch 1
}
puts "ectel: [llength [ectel_tel_nets [ord::get_db_block]]] TEL nets set dont_touch"
