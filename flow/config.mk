# OpenROAD-flow-scripts configuration of the divider logic (sky130hd)
# flow/run.py sets DOBET_ROOT (the project's root) and runs the flow's Makefile
# from a run folder, with WORK_HOME there, so the flow writes nothing into
# $(FLOW_HOME) or the source tree.

export DESIGN_NAME = dobet_logic
export PLATFORM    = sky130hd

# the RTL as it stands in the tree, read in place; the clock gates are the
# kit's dlclkp cells, known to synthesis from the Liberty
export VERILOG_FILES = $(DOBET_ROOT)/rtl/dobet_counters.sv \
                       $(DOBET_ROOT)/rtl/dobet_sdm.sv \
                       $(DOBET_ROOT)/rtl/dobet_logic.sv
export SDC_FILE      = $(DOBET_ROOT)/flow/dobet_logic.sdc

# SystemVerilog through Yosys' built-in slang frontend
export SYNTH_HDL_FRONTEND = slang

# Counters, modulator and the top's load mux mapped as separate modules: flat,
# abc merged the mux into the counters' decode, and their own paths lost
# 0.6 ns at the slow corner (-0.43 against +0.19 ns)
export SYNTH_HIERARCHICAL = 1
export SYNTH_MINIMUM_KEEP_SIZE = 0

# Slow and fast corners for repair
# The low-supply cold corner is the slowest for the flop and buffers on the
# mc path (temperature inversion at 1.60 V); the fast one is cold at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins, on top of the SDC's 5 % derate: 50 ps for hold; for setup,
# more than 10 % of the period (of 0.3 to 0.8 ns tried, 0.5 ns left the most
# slack at the slow corner)
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.5

# Floorplan: about 120 flops and 8600 um2 of cells at 30 %
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Placement without timing-driven buffering: the buffers it put on the
# counters' decode added 0.3 ns at the slow corner, which repair kept
export GPL_TIMING_DRIVEN = 0

# No clock tree on clk nor behind gate_n: flow/post_cts.tcl removes those
# built, then repairs timing (so the flow's own repair after the tree is skipped)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DOBET_ROOT)/flow/post_cts.tcl

# The decrement as plain gates: the kit's half-adder chain was 0.4 ns a stage
# at the slow corner
export ADDER_MAP_FILE :=

# Slow cells at the cold 1.60 V corner
# The tt library that maps the logic does not show that cells with three or
# four transistors in series, and two-stage OR-AND gates, are slow at
# ss_n40C_1v60: these take over 0.65 ns at 0.15 ns in and 6 fF out (size 1),
# against 0.2 to 0.5 ns for NAND, NOR2 and AOI21 gates. The set flops take
# 1.4 ns from clock to Q, against 0.85 ns for dfrtp with an inverter. The
# platform's own list is appended to this one.
export DONT_USE_CELLS = \
    sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* sky130_fd_sc_hd__nor3* \
    sky130_fd_sc_hd__nor4* sky130_fd_sc_hd__o31* sky130_fd_sc_hd__o32* \
    sky130_fd_sc_hd__o41* sky130_fd_sc_hd__o311* sky130_fd_sc_hd__o221a* \
    sky130_fd_sc_hd__o2bb2a* sky130_fd_sc_hd__a211* sky130_fd_sc_hd__a221* \
    sky130_fd_sc_hd__a222* sky130_fd_sc_hd__a311* sky130_fd_sc_hd__a2111* \
    sky130_fd_sc_hd__a2bb2o* sky130_fd_sc_hd__mux2_* sky130_fd_sc_hd__mux4* \
    sky130_fd_sc_hd__xor3* sky130_fd_sc_hd__xnor3* sky130_fd_sc_hd__maj3* \
    sky130_fd_sc_hd__fa_* sky130_fd_sc_hd__fah* sky130_fd_sc_hd__ha_* \
    sky130_fd_sc_hd__dfstp* sky130_fd_sc_hd__dfsbp* sky130_fd_sc_hd__dfbb*
