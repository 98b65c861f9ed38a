export DESIGN_NAME     = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pll_logic.sv \
                       $(PROJECT_ROOT)/rtl/pll_registers.sv \
                       $(PROJECT_ROOT)/rtl/pll_sequencer.sv \
                       $(PROJECT_ROOT)/rtl/pll_calibration.sv \
                       $(PROJECT_ROOT)/rtl/pll_lock_detect.sv \
                       $(PROJECT_ROOT)/rtl/pll_datapath.sv \
                       $(PROJECT_ROOT)/rtl/pll_dcf.sv \
                       $(PROJECT_ROOT)/rtl/pll_prefix_adder.sv \
                       $(PROJECT_ROOT)/rtl/pll_carry_save.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/pll_logic.sdc

# CORNERS
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# Without -noabc the adders on sky130hd come out as slow ripple chains.
export SYNTH_ARGS = -noabc

# The kit's full-adder cell takes about 1.1 ns at the slow corner, so the
# carry-save trees are left to abc instead of being mapped to it.
export ADDER_MAP_FILE :=

# Majority, three-input XOR and three- and four-input OR and NOR cells take 0.8 to
# 1.4 ns each in the slow Liberty, where abc, mapping against the typical one, puts
# them on the datapath's carry and select paths. They are kept out of synthesis.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4 \
    sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or3_2 sky130_fd_sc_hd__or3_4 \
    sky130_fd_sc_hd__or3b_1 sky130_fd_sc_hd__or3b_2 sky130_fd_sc_hd__or3b_4 \
    sky130_fd_sc_hd__or4_1 sky130_fd_sc_hd__or4_2 sky130_fd_sc_hd__or4_4 \
    sky130_fd_sc_hd__or4b_1 sky130_fd_sc_hd__or4b_2 sky130_fd_sc_hd__or4b_4 \
    sky130_fd_sc_hd__or4bb_1 sky130_fd_sc_hd__or4bb_2 sky130_fd_sc_hd__or4bb_4 \
    sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__nor3_2 sky130_fd_sc_hd__nor3_4 \
    sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__nor4_2 sky130_fd_sc_hd__nor4_4 \
    sky130_fd_sc_hd__xor3_1 sky130_fd_sc_hd__xor3_2 sky130_fd_sc_hd__xor3_4 \
    sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__xnor3_2 sky130_fd_sc_hd__xnor3_4

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION  = 25
export PLACE_DENSITY     = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export NUM_CORES         = 2

# Repair only the worst endpoints while the datapath misses the period by far.
export TNS_END_PERCENT   = 5
export SKIP_LAST_GASP    = 1
