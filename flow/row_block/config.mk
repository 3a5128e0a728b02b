ROW_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPOSITORY := $(abspath $(ROW_BLOCK_DIR)/../..)

export DESIGN_NAME = row_block
export PLATFORM = cisla
export PLATFORM_DIR ?= $(REPOSITORY)/build/flow/platform

# NETLIST AND CONSTRAINTS
# The netlist is structural, so synthesis only copies it
export VERILOG_FILES = $(ROW_BLOCK_DIR)/row_block.v
export SYNTH_NETLIST_FILES = $(ROW_BLOCK_DIR)/row_block.v
export SDC_FILE = $(ROW_BLOCK_DIR)/constraint.sdc

# FLOORPLAN
# Four rows of 40 sites, with the die and core corners on the site grid
export DIE_AREA = 0 0 28.80 30.24
export CORE_AREA = 4.80 5.04 24.00 25.20

# One tie drives both constants, as the netlist has it
export SKIP_REPAIR_TIE_FANOUT = 1

export OR_SEED = 17
