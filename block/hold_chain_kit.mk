export DESIGN_NAME = hold_chain
include $(UPD_ROOT)/block/common.mk
export VERILOG_FILES = $(UPD_ROOT)/block/hold_chain.v
export SDC_FILE = $(UPD_ROOT)/block/hold_chain.sdc

# the same chain with the project's hold cell dont_use, so that hold repair has only the kit's dlygates
export DONT_USE_CELLS += upd_hold1_1
