# TESMO is the project's root (make block sets it)
export DESIGN_NAME     = tesmo_block
export DESIGN_NICKNAME = tesmo_block
export PLATFORM        = ihp-sg13g2

# structural top, taken as written
export SYNTH_NETLIST_FILES = $(TESMO)/block/tesmo_block.v
export VERILOG_FILES       = $(TESMO)/block/tesmo_block.v
export SDC_FILE            = $(TESMO)/block/constraint.sdc

# extra Liberty goes in ADDITIONAL_TYP_LIBS and the slow and fast variables on this
# platform: ADDITIONAL_LIBS is not read there (ORD-2011, no liberty cell)
export ADDITIONAL_LEFS      = $(wildcard $(TESMO)/lef/tesmo_*.lef)
export ADDITIONAL_GDS       = $(wildcard $(TESMO)/build/gds/tesmo_*.gds)
export ADDITIONAL_TYP_LIBS  = $(TESMO)/lib/tesmo_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(TESMO)/lib/tesmo_slow_1p08V_125C.lib

# the core must hold tile 0's row of slices (61.44 um) and the platform's power
# grid (53.6 um across for its TopMetal straps); its ring takes the 17.5 um margin
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.35

export PRE_FLOORPLAN_TCL = $(TESMO)/block/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(TESMO)/block/post_floorplan.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export OR_SEED = 1
