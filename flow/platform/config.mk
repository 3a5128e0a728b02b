export PROCESS = ihp-sg13g2

# VIEWS
# make_platform.sh links these into the assembled platform folder
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/cisla.lef
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/cisla_tt_1p20V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/cisla_ss_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# ROW CELLS
export PLACE_SITE = cisla_site
export TAP_CELL_NAME = tap
export FILL_CELLS = fill_x4 fill_x2 fill_x1
export TIEHI_CELL_AND_PORT = tie HI
export TIELO_CELL_AND_PORT = tie LO
export DONT_USE_CELLS = tap fill_x1 fill_x2 fill_x4

# NO BUFFER
# The library has no buffer, so every step that would insert one stays off
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/no_buffer.tcl
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/no_buffer.tcl

# FLOORPLAN
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
# Our own variable, read by tapcell.tcl
export TAP_DISTANCE ?= 10
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H ?= Metal3
export IO_PLACER_V ?= Metal2

# PLACE AND ROUTE
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export ROUTING_LAYER_ADJUSTMENT ?= 0.05

# EXTRACTION AND STREAM OUT
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map
