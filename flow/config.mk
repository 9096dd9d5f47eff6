export DESIGN_NAME = porcim_seq
export DESIGN_NICKNAME = porcim_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PORCIM_ROOT)/rtl/porcim_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PORCIM_ROOT)/flow/constraint.sdc

# cts runs after SDC_FILE is dropped, so the hook reads this one
export SEQ_SDC = $(PORCIM_ROOT)/flow/constraint.sdc

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PORCIM_ROOT)/flow/post_cts.tcl

# tracks on the cells' grid, which the platform's own file misses
export MAKE_TRACKS = $(PORCIM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PORCIM_ROOT)/flow/fastroute.tcl

# decaps first, for the Activ density
export FILL_CELLS = sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1

# density fill, with rules from flow/fill.json passed by scripts/seqflow.sh
export USE_FILL = 1
