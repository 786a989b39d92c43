export DESIGN_NAME = hold_chain
include $(UPD_ROOT)/block/common.mk
export VERILOG_FILES = $(UPD_ROOT)/block/hold_chain.v
export SDC_FILE = $(UPD_ROOT)/block/hold_chain.sdc
