source [file join [file dirname [info script]] .. checks.tcl]

# port buffers from the resizer reach their rails' nets only at global_connect
global_connect
ectel_check_rails [ord::get_db_block]
