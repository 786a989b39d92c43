export DESIGN_NAME = delay_line
include $(UPD_ROOT)/block/common.mk
export VERILOG_FILES = $(UPD_ROOT)/block/delay_line.v
export SDC_FILE = $(UPD_ROOT)/block/delay_line.sdc
