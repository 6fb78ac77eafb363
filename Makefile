PYTHON ?= python3
CELLS := epsom_hd__cvslnand2_1 epsom_hd__dilnand2_1 epsom_hd__icg_1 epsom_hd__latp_1
# The DICE latch has its schematic and sizing bench, but no placement of it routes.
SIZED := $(CELLS) epsom_hd__dicep_1
BUILD := build

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEFS := $(CELLS:%=$(BUILD)/lef/%.lef)
SOURCES := $(wildcard epsom/*.py) rules/sky130_hd.toml

.PHONY: all cells lef area views cell width sizing test signoff signoff-gates check clean

all: cells lef area
	@echo "make: library built ($(words $(CELLS)) cells)"

# SYNTHESIS

cells: $(GDS)

$(BUILD)/gds/%.gds: cells/%.cdl cells/%.toml $(SOURCES)
	$(PYTHON) -m epsom synth $< --cell $* --out $(BUILD)/gds

lef: $(LEFS)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/%.cdl
	@mkdir -p $(BUILD)/lef
	$(PYTHON) -m epsom lef $< --cell $* --netlist cells/$*.cdl --out $@

area: $(BUILD)/area.md

$(BUILD)/area.md: $(LEFS) epsom/area.py
	$(PYTHON) -m epsom.area $(CELLS) --lef $(BUILD)/lef --out $@

# The committed views under lef/ and the area report are copies of the built ones;
# signoff's rebuilt check holds them equal.
views: lef area
	cp $(LEFS) lef/
	cp $(BUILD)/area.md doc/area.md

cell:
	@test -n "$(CELL)" || (echo "make cell: give CELL=NAME"; exit 2)
	$(MAKE) $(BUILD)/gds/$(CELL).gds $(BUILD)/lef/$(CELL).lef

# WIDTH TABLE
# The kit's own circuits, read from its CDL at run time, and circuits of our own,
# synthesised and set beside the kit's widths in doc/width.md. A miss stands on
# signoff/pending; an unlisted miss, or a listed case that passes, fails.

width: all
	$(PYTHON) -m epsom.width --cases tests/cases/gates --out $(BUILD)/width \
	  --pending signoff/pending --reports $(BUILD)/gds --table doc/width.md

# CHECKS

sizing:
	@mkdir -p $(BUILD)/sizing
	@for cell in $(SIZED); do \
	  $(PYTHON) -m epsom.sizing $$cell > $(BUILD)/sizing/$$cell.log 2>&1 \
	    && echo "sizing $$cell: pass" \
	    || { cat $(BUILD)/sizing/$$cell.log; echo "sizing $$cell: FAIL"; exit 1; }; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@mkdir -p $(BUILD)
	signoff run signoff/epsom.toml > $(BUILD)/signoff.log 2>&1; status=$$?; \
	  cat $(BUILD)/signoff.log; exit $$status

signoff-gates: width
	@mkdir -p $(BUILD)
	signoff run signoff/gates.toml --only drc,lvs,abutment,lef > $(BUILD)/signoff-gates.log 2>&1; status=$$?; \
	  cat $(BUILD)/signoff-gates.log; exit $$status

check: test sizing signoff-gates signoff

clean:
	rm -rf $(BUILD)
