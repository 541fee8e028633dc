# The logic through the kit's stock OpenROAD flow (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...).
LEWVANE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LEWVANE_ROOT := $(abspath $(LEWVANE_FLOW)/..)

export PLATFORM    = asap7
export DESIGN_NAME = lw_digital

# the lane's kit cells are the low-threshold ones (*_ASAP7_75t_L)
export ASAP7_USE_VT = LVT

# the Makefile's LOGIC_RTL list, read by yosys through read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(LEWVANE_ROOT)/rtl/,lw_sync.sv lw_rstsync.sv lw_startup.sv \
	lw_demux.sv lw_vote.sv lw_rate.sv lw_loopfilter.sv lw_prbs7chk.sv lw_fcal.sv \
	lw_ctle_search.sv lw_trim.sv lw_regs.sv lw_digital.sv)
export SDC_FILE = $(LEWVANE_FLOW)/lw_digital.sdc

# No kit full-adder map: abc restructures the loop filter's adders and compares for delay (the
# ripple of full-adder cells put the loop filter's update path at 1.1 ns at SS).
export ADDER_MAP_FILE =

# synthesis maps at the slow corner; placement, tree and routing repair at slow and fast at once
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# the detector's outputs reach the logic 11.7 ps after the ck0 port edge at ff, while the
# capturing flops sit behind the logic's own tree: hold is repaired with this much to spare
export HOLD_SLACK_MARGIN = 15
# setup is repaired to 30 ps at clock-tree synthesis and global routing, as the routed wires took
# 12.5 ps of what repair had left on the loop's update path
export SETUP_SLACK_MARGIN = 30

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
# A site of space on each side of every cell keeps neighbouring cells' pins apart, so pin access
# and detailed routing have far fewer clashes to resolve. The core's size is set by the
# utilisation above and does not change.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# the bench reads only the routed database, its parasitics and the GDS: no metric reports or
# IR-drop analysis
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
