# settings that delay_line and hold_chain share; UPD_ROOT is the project's root, set by its Makefile
export PLATFORM = ihp-sg13g2
export UPD_TEMPLATE = $(UPD_ROOT)/specs/template.yaml

# the project's views enter through the ADDITIONAL lists, because the platform ignores ADDITIONAL_LIBS
UPD_SPECS := $(filter-out $(UPD_TEMPLATE),$(wildcard $(UPD_ROOT)/specs/*.yaml))
UPD_CELLS := $(notdir $(basename $(UPD_SPECS)))
export ADDITIONAL_LEFS = $(foreach cell,$(UPD_CELLS),$(UPD_ROOT)/cells/$(cell)/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(UPD_CELLS),$(UPD_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(UPD_ROOT)/liberty/upd_tt_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(UPD_ROOT)/liberty/upd_ss_1p08V_125C.lib

# the flow reads only LIB_FILES unless CORNERS is set; the early corner is typical because the library's is tt
export CORNERS = slow typ

# every project cell with a buffer's or an inverter's function, other than the hold cells, so that the resizer
# never takes a delay cell as a port, fanout or repair buffer; hand-placed instances stay
UPD_HOLD_CELLS := $(notdir $(basename $(shell grep -l -x 'class: hold' $(UPD_SPECS))))
export DONT_USE_CELLS += $(filter-out $(UPD_HOLD_CELLS),$(UPD_CELLS))

# the kit's decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export MAKE_TRACKS = $(UPD_ROOT)/block/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(UPD_ROOT)/block/pre_floorplan.tcl
export PRE_PDN_TCL = $(UPD_ROOT)/block/pre_pdn.tcl
export POST_PDN_TCL = $(UPD_ROOT)/block/post_pdn.tcl

# the stock power grid needs a core of about 100 um; the core's corner lies on both track grids
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20.16 22.68 120.96 120.96

export OR_SEED = 1
export NUM_CORES ?= 1
