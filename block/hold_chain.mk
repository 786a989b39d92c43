# written from the README's settings table alone, as a user's configuration is, so that CI runs the recipe
UPD := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = hold_chain
export VERILOG_FILES = $(UPD)/block/hold_chain.v
export SDC_FILE = $(UPD)/block/hold_chain.sdc
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20.16 22.68 120.96 120.96

export PLATFORM = ihp-sg13g2
export ADDITIONAL_LEFS = $(wildcard $(UPD)/cells/*/*.lef)
export ADDITIONAL_GDS = $(foreach cell,$(notdir $(basename $(ADDITIONAL_LEFS))),$(UPD)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(UPD)/liberty/upd_tt_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(UPD)/liberty/upd_ss_1p08V_125C.lib
export CORNERS = slow typ
export DONT_USE_CELLS = upd_dly* upd_pdly* upd_dom*
export MAKE_TRACKS = $(UPD)/block/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(UPD)/block/pre_floorplan.tcl
export PRE_PDN_TCL = $(UPD)/block/pre_pdn.tcl
export POST_PDN_TCL = $(UPD)/block/post_pdn.tcl
