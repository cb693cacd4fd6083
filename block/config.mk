# egret block flow configuration

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
EGRET_DIR := $(abspath $(BLOCK_DIR)/..)
EGRET_CELLS := egret_inv_x1 egret_inv_x4 egret_buf_x2 egret_clkbuf_x4

export DESIGN_NAME = egret_block
export PLATFORM = ihp-sg13g2

# The platform copy has Metal2 tracks at 0.48 um pitch and offset 0, which `make block` writes.
export PLATFORM_DIR = $(WORK_HOME)/platform

# netlist and constraints
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/egret_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# egret cells
export ADDITIONAL_LEFS = $(EGRET_CELLS:%=$(EGRET_DIR)/lef/%.lef)
export ADDITIONAL_LIBS = $(EGRET_DIR)/lib/egret_tt.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS = $(EGRET_CELLS:%=$(EGRET_DIR)/build/gds/%.gds)

# The core origin is 42 sites (20.16 um) and 6 rows (22.68 um) from the die origin, so every
# cell's own Metal2 tracks fall on the block's. The kit's power grid puts its ring 4.5 to 16.5 um
# outside the core and needs a core of about 54 um each way for its TopMetal straps (a 50.4 um
# core stops with PDN-0185), so the core is 120 sites by 16 rows.
export DIE_AREA = 0 0 97.92 105.84
export CORE_AREA = 20.16 22.68 77.76 83.16

# keep the netlist as written
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_LAST_GASP = 1

# Antenna repair is off because it would add the kit's diodes to the block.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# OpenMP threads wait passively. With busy waiting, global placement of this block took 45 s
# on 8 threads instead of 0.3 s, while other jobs were using the cores.
export OMP_WAIT_POLICY = PASSIVE

# fill and seed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
