source [file join [file dirname [info script]] .. checks.tcl]
cut_rows
ectel_build_rows ectel_2row
ectel_place_taps ectel_tapiso_1 VPW 40.0
