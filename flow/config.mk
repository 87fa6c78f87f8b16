# eurus-span: rx_logic through the stock OpenROAD flow (ORFS, $FLOW_HOME) on ASAP7 cells.
# Run by flow/flow.py (`make flow`, or the signoff bench `flow`):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder> NUM_CORES=N
# Nothing of the flow or the platform is copied here; every output lands under WORK_HOME.
# Times in the SDC are in ps and capacitances in fF (the asap7 Liberty units).

EURUS_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
EURUS_ROOT     := $(patsubst %/,%,$(dir $(EURUS_FLOW_DIR)))

export PLATFORM        = asap7
export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = eurus_span

# the logic of rtl/ (capture, deser, prbs_gen, prbs_chk, seq, regs, pi_lines, cdr; top rx_logic), read
# by yosys-slang with SYNTHESIS defined (deser's word-clock buffer cell)
export VERILOG_FILES = $(addprefix $(EURUS_ROOT)/rtl/,rx_logic.sv capture.sv deser.sv prbs_gen.sv \
                         prbs_chk.sv seq.sv regs.sv pi_lines.sv cdr.sv)
export SYNTH_HDL_FRONTEND = slang
# No adder map: the platform's map turns every adder into a ripple chain of FAx1 cells (about 60-95 ps
# each at the slow corner); seq's popcount, accumulate and compare then took 3.3 ns against the word
# clock's 2 ns. Left to ABC the same logic maps to about 2 ns before placement and repair.
export ADDER_MAP_FILE =
export SDC_FILE = $(EURUS_FLOW_DIR)/constraint.sdc
# the SDC under a name of our own, for POST_CTS_TCL (SDC_FILE is unset by then: signoff help closing)
export EURUS_SDC = $(EURUS_FLOW_DIR)/constraint.sdc
# ck2g's period for ABC (ps)
export ABC_CLOCK_PERIOD_IN_PS = 500

# Cells: the LVT library, the flavour of the lane's own devices (rtl/deser.sv names its BUFx4_ASAP7_75t_L).
# With RVT the word clock's longest path (seq: the checker's error count to dac_code) missed 2 ns at the
# slow corner by 20-50 ps after every repair, and the repair ran for half an hour.
export ASAP7_USE_VT = LVT

# Cells the flow must not use: the platform's own list ($FLOW_HOME/platforms/asap7/config.mk), repeated
# because the platform's config assigns DONT_USE_CELLS after this file (hence `override`), and the two
# true-Q flip-flops DFFHQx4 and DFFLQx4, so that the flip-flops map to DFFHQNx1 (the x4 cells are 25 %
# larger than DFFHQNx1 and drive what only a single load needs).
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFHQx4_ASAP7* DFFLQx4_ASAP7*

# Synthesis maps to the slow (WC: SS, 0.63 V, 100 C) library; placement, the tree and routing repair
# both the slow and the fast (BC: FF, 0.77 V, 25 C) corners (signoff help closing, asap7).
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan: a square core at 30 % utilisation, placement density 0.45, with room for the hold buffers.
# (At 40 % and 0.55 the detailed router's first pass left 2,085 violations; at 30 % 1,841, and it cost
# about 20 CPU-minutes either way.)
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# Repair margins (ps): hold repaired to 20 ps, setup to 10 ps, above the SDC's 5 % derate.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

# Port budgets follow the tree: the flow's own repair after CTS is skipped; POST_CTS_TCL marks the
# tree built, sources the SDC again (propagated clocks), repairs timing and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(EURUS_FLOW_DIR)/post_cts.tcl

# Ports: only the inputs get the flow's port buffers. A port buffer on the word clock's net (wck is an
# output too) makes the tree builder skip that clock (CTS-0105) and the port buffer can't be removed
# (RSZ-0097); the outputs' drivers are sized by repair_design for their 5 fF loads.
export BUFFER_PORTS_ARGS = -inputs

# fixed seed of the detailed router
export OR_SEED = 7
