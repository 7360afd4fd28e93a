# flat netlist of build/gds/CELL.gds with Magic alone, for a fault whose layout no longer
# matches its schematic; run in build/extracted with: magic -dnull -noconsole -rcfile RC magic_extract.tcl
set cell $::env(FAULT_CELL)
gds read ../gds/$cell.gds
load $cell
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $cell.spice
quit -noprompt
