export DESIGN_NAME = nilecho_ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# NETLIST AND CONSTRAINTS
# run.sh writes this netlist with rtl/synth.tcl.
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synth/nilecho_ctrl_syn.v
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The kit's Liberty has no view at 1.62 V, 85 C or at 1.98 V, so the slow corner is ss at
# 100 C and 1.60 V, and the fast one the fastest view, ff at -40 C and 1.95 V.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# REPAIR
# Port buffers would add a cell between each gate and its pin, and the flow picked
# delay cells for them.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*

# Without margins gbb left routing exactly at its capacitance limit at the slow corner.
export SLEW_MARGIN = 20
export CAP_MARGIN  = 20

# Timing-driven placement starts by removing every buffer, and that turns pdb into a
# bare wire from en.
export GPL_TIMING_DRIVEN = 0

# FLOORPLAN
# The stock power grid could not fit its met5 straps in a 30 um core, so the core is 40 um.
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.35
