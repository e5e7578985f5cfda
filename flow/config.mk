# thulc8_logic (rtl/, SystemVerilog) through the stock OpenROAD-flow-scripts flow on ihp-sg13g2.
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow    (bench/flow.py)
# Every generated file goes under WORK_HOME; nothing of ORFS or the kit is copied here.
THULC8_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
THULC8_ROOT := $(abspath $(THULC8_FLOW)/..)

export DESIGN_NAME     = thulc8_logic
export DESIGN_NICKNAME = thulc8_logic
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(THULC8_ROOT)/rtl/,sync2.sv tapcount.sv search.sv lockdet.sv \
                         seq.sv regs.sv thulc8_logic.sv)
export SDC_FILE      = $(THULC8_FLOW)/constraint.sdc
# POST_CTS_TCL sources the SDC again once the tree is built; SDC_FILE is unset by then.
export THULC8_SDC    = $(THULC8_FLOW)/constraint.sdc

# Timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in every repair.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# A small die: the core's rings need the platform's CORE_MARGIN of 17.5 um. At 45 % the detailed
# router took 17 passes (346 s) to clear its last markers, at 35 % 186 s, but the DRC deck's time
# grows with the die's fill.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# ihp-sg13g2 traps (signoff help closing): Liberty's fanout limit of 8 binds the tree too;
# tracks on the cells' grid (0.48 x, 0.42 y on Metal1-5) and a layer adjustment of 0.3.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Up to 8x buffers in the tree: the stock choice of sg13g2_buf_16 at the leaves cost 0.4 mW at typ.
export CTS_BUF_LIST     = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8
export MAKE_TRACKS      = $(THULC8_FLOW)/make_tracks.tcl
export FASTROUTE_TCL    = $(THULC8_FLOW)/fastroute.tcl
# Plain fill only: the decap cells break M1.b in the kit's deck.
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
# Port budgets follow the tree: the SDC is read again after it is built (post_cts.tcl),
# and the tree's timing repair is done there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(THULC8_FLOW)/post_cts.tcl

# Little CPU: one thread, no metal fill (density is the chip's), no timing-driven global placement
# on a block this small.
export NUM_CORES ?= 1
export USE_FILL  = 0
