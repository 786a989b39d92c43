# the recipe of the README's settings table, which a unit test holds equal to it; UPD is the clone's path
UPD := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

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
