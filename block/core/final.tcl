source [file join [file dirname [info script]] .. checks.tcl]
ectel_check_rails [ord::get_db_block]
ectel_check_drivers [ord::get_db_block]
