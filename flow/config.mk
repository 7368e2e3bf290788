flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
root := $(abspath $(flow_dir)/..)

export PLATFORM = asap7
export DESIGN_NAME = goujon_logic
export DESIGN_NICKNAME = goujon_logic

export VERILOG_FILES = $(addprefix $(root)/rtl/, tdc_decode.sv divider_counter.sv band_search.sv \
  loop_filter.sv gain_cal.sv lock_detect.sv sequencer.sv registers.sv goujon_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/goujon_logic.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs
export GOUJON_SDC = $(flow_dir)/goujon_logic.sdc

# cells and corners
export ASAP7_USE_VT = LVT
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# synthesis
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Floorplan and placement. A site of padding on either side of every cell cut
# pin access, run once in global and once in detailed routing, from about
# 100 s to 13 s each.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing repair. The tdc_q paths into the loop filter miss setup at the slow
# corner by far more than sizing and buffering can win, and the stock passes
# then run for minutes to gain a few ps. The floorplan's pass is skipped, the
# one after the tree is bounded, and the one after global routing repairs hold only.
export HOLD_SLACK_MARGIN = 20
export REMOVE_ABC_BUFFERS = 1
export SKIP_LAST_GASP = 1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export POST_GLOBAL_ROUTE_TCL = $(flow_dir)/post_grt.tcl

# routing
export OR_SEED = 1

# no drop analysis in the final stage, since nothing reads it
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
