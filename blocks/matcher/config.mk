# matcher block for OpenROAD-flow-scripts (make block)
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = matcher
export DESIGN_NICKNAME = matcher
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(PROJECT_DIR)/build/platform/bijou

export VERILOG_FILES = $(BLOCK_DIR)/matcher.v
export SDC_FILE = $(BLOCK_DIR)/matcher.sdc

# die of 97 sites by 7 rows, core of 85 sites by 5 rows, both on the site grid: the smallest that
# places and routes (studies/die)
export DIE_AREA = 0 0 46.56 23.52
export CORE_AREA = 2.88 3.36 43.68 20.16

# No port buffers from the flow: a buffer on sleep would sit on VDDV and hold the headers half on
# in sleep. The data inputs have their buffers in the RTL, and match has its own driver there.
# Timing-driven placement would first remove every buffer, so it is off; the block has over 5 ns
# of slack.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/release_spares.tcl

# always-on column at the core's left edge: a slot at the start of each row, then the well break;
# each entry of the cell list is a row and an instance. The one header stands in a middle row.
export ALWAYS_ON_COLUMN_SITES = 10
export ALWAYS_ON_COLUMN_CELLS = 2 header_0

# no pins on the left edge, where the column's VDD strap and spine stand
export PLACE_PINS_ARGS = -exclude left:*

export OR_SEED = 1
