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

.PHONY: all views update test unit signoff sizing clean
.DELETE_ON_ERROR:

all: views

define cell_rules
$(VIEWS)/cells/$(1)/$(1).sch: specs/$(1).yaml $(GENERATOR)
	@mkdir -p $$(@D)
	$(PYTHON) -m upd.schematic $$< --out $$@

$(VIEWS)/cells/$(1)/$(1).spice: $(VIEWS)/cells/$(1)/$(1).sch upd/netlist.py
	$(PYTHON) -m upd.netlist $$< --out $$@ --root $(VIEWS)

$(VIEWS)/cells/$(1)/$(1).py: specs/$(1).yaml $(TEMPLATE) $(GENERATOR)
	@mkdir -p $$(@D)
	$(PYTHON) -m upd.layout $$< --template $(TEMPLATE) --out $$@

build/gds/$(1).gds: $(VIEWS)/cells/$(1)/$(1).py
	@mkdir -p $$(@D)
	$(PYTHON) $$< $$@

$(VIEWS)/cells/$(1)/$(1).lef: build/gds/$(1).gds $(VIEWS)/cells/$(1)/$(1).spice $(TEMPLATE) upd/lef.py
	$(PYTHON) -m upd.lef --gds $$< --netlist $(VIEWS)/cells/$(1)/$(1).spice --template $(TEMPLATE) --out $$@

views: $(foreach kind,$(VIEW_KINDS),$(VIEWS)/cells/$(1)/$(1).$(kind)) build/gds/$(1).gds
endef

$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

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

clean:
	rm -rf build

# schematic-level delay of upd_dly4_1 beside the kit's sg13g2_dlygate4sd3_1 at the comparison point
sizing:
	ngspice -b studies/dly4_schematic.sp | grep -A2 '^cell '
