PYTHON ?= $(PYTHON_EXE)
PDK ?= ihp-sg13g2
export PDK

TEMPLATE := specs/template.yaml
SPECS := $(filter-out $(TEMPLATE),$(wildcard specs/*.yaml))
# CELL=NAME limits the views to one cell
CELLS := $(if $(CELL),$(CELL),$(notdir $(basename $(SPECS))))
GENERATOR := $(wildcard upd/*.py)

# views are built into a tree that mirrors the repository, so that the rebuilt check can compare them
VIEWS := build/views
VIEW_KINDS := sch spice py lef

.PHONY: all views case-views cases update test unit signoff sizing clean
.DELETE_ON_ERROR:

all: views

# $(1) cell, $(2) spec folder, $(3) view tree, $(4) GDS folder, $(5) target that collects the views
define cell_rules
$(3)/cells/$(1)/$(1).sch: $(2)/$(1).yaml $(GENERATOR)
	@mkdir -p $$(@D)
	$(PYTHON) -m upd.schematic $$< --out $$@

$(3)/cells/$(1)/$(1).spice: $(3)/cells/$(1)/$(1).sch upd/netlist.py
	$(PYTHON) -m upd.netlist $$< --out $$@ --root $(3)

$(3)/cells/$(1)/$(1).py: $(2)/$(1).yaml $(TEMPLATE) $(GENERATOR)
	@mkdir -p $$(@D)
	$(PYTHON) -m upd.layout $$< --template $(TEMPLATE) --out $$@

$(4)/$(1).gds: $(3)/cells/$(1)/$(1).py
	@mkdir -p $$(@D)
	$(PYTHON) $$< $$@

$(3)/cells/$(1)/$(1).lef: $(4)/$(1).gds $(3)/cells/$(1)/$(1).spice $(TEMPLATE) upd/lef.py
	$(PYTHON) -m upd.lef --gds $$< --netlist $(3)/cells/$(1)/$(1).spice --template $(TEMPLATE) --out $$@

$(5): $(foreach kind,$(VIEW_KINDS),$(3)/cells/$(1)/$(1).$(kind)) $(4)/$(1).gds
endef

$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell),specs,$(VIEWS),build/gds,views)))

# generator cases: specs of other stage counts, stacks and fingers, judged by the cell checks of signoff
CASE_SPECS := $(wildcard tests/cases/layout/*.yaml)
CASES := $(notdir $(basename $(CASE_SPECS)))
$(foreach cell,$(CASES),$(eval $(call cell_rules,$(cell),tests/cases/layout,build/cases,build/cases/gds,case-views)))

cases: case-views
	signoff run signoff/cases.toml --only drc,abutment,lvs,pex,lef,original

# copies the views just built over the committed ones
update: views
	@for cell in $(CELLS); do \
	  mkdir -p cells/$$cell; \
	  for kind in $(VIEW_KINDS); do cp $(VIEWS)/cells/$$cell/$$cell.$$kind cells/$$cell/$$cell.$$kind; done; \
	done

unit:
	$(PYTHON) -m unittest discover -s tests -t .
	$(PYTHON) -m upd.template --check $(TEMPLATE)
	$(PYTHON) -m upd.spec $(SPECS)

signoff: views
	signoff run signoff/upd.toml

# each stage prints its wall time
test:
	@start=$$(date +%s); $(MAKE) --no-print-directory unit && echo "== make unit: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory views && echo "== make views: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff && echo "== make signoff: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory cases && echo "== make cases: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build

# schematic-level delay of upd_dly4_1 beside the kit's sg13g2_dlygate4sd3_1 at the comparison point
sizing:
	ngspice -b studies/dly4_schematic.sp | grep -A2 '^cell '
