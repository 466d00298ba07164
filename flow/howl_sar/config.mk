# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of howl_sar
# ----------------------------------------------------------------------------

HOWL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SKY130_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = howl_sar
export DESIGN_NICKNAME    = howl_sar
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(HOWL_ROOT)/rtl/howl_sar.sv
export SDC_FILE           = $(HOWL_ROOT)/flow/howl_sar/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The flow repairs at both corners. The kit has no library at the receiver's
# own corners: ss_100C_1v60 is hotter and lower than ss_cold (0 C, 1.62 V),
# and ff_n40C_1v95 is the fast library nearest ff_hot's 1.98 V.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_HD)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_HD)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan, placement and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.55

# The clock ahead of the gate toggles for as long as the receiver listens, and
# a clkbuf_16 there costs about 45 nW at 250 kHz, so the tree is built from
# the smallest clock buffers.
export CTS_BUF_LIST       = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
