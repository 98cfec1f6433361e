# KHATUNE_ROOT is the repository, KHATUNE_SDC the constraints; flow/flow.py sets both
export DESIGN_NAME     = khatune_logic
export DESIGN_NICKNAME = khatune_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(KHATUNE_ROOT)/rtl/,clock_gate.sv synchroniser.sv edge_counter.sv mash11.sv \
	divider_modulus.sv fine_dither.sv lockdet.sv track.sv regs.sv band.sv seq.sv khatune_logic.sv)
export SDC_FILE = $(KHATUNE_SDC)

# Yosys's generic ABC pass is left out, so the flow's own mapping takes the adders
export SYNTH_ARGS = -noabc

# the kit's libraries nearest the specification's slow (1.71 V, 125 C) and fast (1.89 V, -40 C) corners, each with
# its supply outside the range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The stock port buffers are the kit's delay buffer (clkdlybuf4s15_1, about 0.45 ns each at the slow library), which
# the APB read path from paddr to prdata crosses twice within its 4 ns budget.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# port budgets follow the tree, so the SDC is read again once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KHATUNE_ROOT)/flow/post_cts.tcl

export SKIP_REPORT_METRICS = 1
