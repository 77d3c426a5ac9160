# matcher block for OpenROAD-flow-scripts (make block)
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = matcher
export DESIGN_NICKNAME = matcher
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(PROJECT_DIR)/build/platform/bijou

export VERILOG_FILES = $(BLOCK_DIR)/matcher.v
export SDC_FILE = $(BLOCK_DIR)/matcher.sdc

# die of 84 sites by 12 rows, core of 72 sites by 10 rows, both on the site grid
export DIE_AREA = 0 0 40.32 40.32
export CORE_AREA = 2.88 3.36 37.44 36.96

# input ports buffered with bijou_buf_2; match has its own driver in the RTL
export BUFFER_PORTS_ARGS = -inputs -buffer_cell bijou_buf_2

export OR_SEED = 1
