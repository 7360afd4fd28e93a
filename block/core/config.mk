export DESIGN_NAME = ectel_core
export DESIGN_NICKNAME = ectel_core
export PLATFORM = ihp-sg13g2

ECTEL = $(abspath $(dir $(DESIGN_CONFIG))/../..)
BLOCK = $(ECTEL)/block/core

# the netlist is structural, so synthesis only copies it
export VERILOG_FILES = $(BLOCK)/core.v
export SYNTH_NETLIST_FILES = $(BLOCK)/core.v
export SDC_FILE = $(BLOCK)/core.sdc

export ADDITIONAL_LEFS = $(ECTEL)/build/lef/ectel_site.lef \
                         $(ECTEL)/build/lef/ectel_buf_1.lef \
                         $(ECTEL)/build/lef/ectel_and2_1.lef \
                         $(ECTEL)/build/lef/ectel_xor2_1.lef \
                         $(ECTEL)/build/lef/ectel_tapiso_1.lef
export ADDITIONAL_GDS = $(ECTEL)/build/gds/ectel_buf_1.gds \
                        $(ECTEL)/build/gds/ectel_and2_1.gds \
                        $(ECTEL)/build/gds/ectel_xor2_1.gds \
                        $(ECTEL)/build/gds/ectel_tapiso_1.gds
export ADDITIONAL_TYP_LIBS = $(ECTEL)/build/lib/ectel_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ECTEL)/build/lib/ectel_slow_1p08V_125C.lib
export ADDITIONAL_SITES = ectel_2row

# core origin on the Metal1 and Metal2 track grids, and a core wide and tall
# enough for the TopMetal straps of the platform grid
export DIE_AREA = 0 0 134.4 98.28
export CORE_AREA = 19.2 18.9 115.2 79.38
export MAKE_TRACKS = $(BLOCK)/tracks.tcl

export PRE_FLOORPLAN_TCL = $(BLOCK)/untouched.tcl
export TAPCELL_TCL = $(BLOCK)/rows.tcl
export POST_DETAIL_PLACE_TCL = $(BLOCK)/rails.tcl
export POST_FINAL_REPORT_TCL = $(BLOCK)/final.tcl

export PLACE_DENSITY = 0.5
