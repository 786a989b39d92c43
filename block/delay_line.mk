include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export DESIGN_NAME = delay_line
export VERILOG_FILES = $(UPD)/block/delay_line.v
export SDC_FILE = $(UPD)/block/delay_line.sdc

# the stock power grid needs a core of about 100 um; the core's corner lies on both track grids
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20.16 22.68 120.96 120.96
