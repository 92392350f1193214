# The calibration logic through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2)
# flow/flow.py runs it with PROJECT_ROOT set to the project's root and WORK_HOME in its run folder.
export DESIGN_NAME = sieve_cal
export DESIGN_NICKNAME = sieve_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sieve_cal.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sieve_cal.sdc
# SystemVerilog (enum, always_ff, logic): Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# both of the kit's timing corners in every step, so that repair sees the slow setup and the fast hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# about a hundred cells: a small core at moderate density
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# the kit's fanout limit of 8 binds the clock tree (signoff help closing)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells among the fillers (signoff help closing)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread, so that the run's CPU is the same on any machine's core count
export NUM_CORES = 1

# routing tracks on the cells' grid and global routing's capacity (signoff help closing)
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
