export DESIGN_NAME = merrin_seq
export DESIGN_NICKNAME = merrin_seq
export PLATFORM = ihp-sg13g2

# NETLIST AND CONSTRAINTS
# The flow places the netlist that the transistor-level runs simulate, not a synthesis of its own.
export SYNTH_NETLIST_FILES = $(MERRIN_ROOT)/build/seq/merrin_seq.v
export VERILOG_FILES = $(MERRIN_ROOT)/rtl/merrin_seq.sv
export SDC_FILE = $(MERRIN_ROOT)/syn/merrin_seq.sdc
export SEQ_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 4
export PDN_TCL = $(MERRIN_ROOT)/syn/seq_pdn.tcl
export MAKE_TRACKS = $(MERRIN_ROOT)/syn/seq_tracks.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MERRIN_ROOT)/syn/seq_post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(MERRIN_ROOT)/syn/seq_fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(MERRIN_ROOT)/syn/seq_pre_route.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(MERRIN_ROOT)/syn/seq_report.tcl
