# REQUAL build: netlists, devices, layouts, extraction, views, sign-off.
# Everything is written under build/; `make update` copies the built
# views that are committed (LEF, Liberty, Verilog models) into the tree.

SHELL := /bin/bash
.SUFFIXES:
.DELETE_ON_ERROR:
.SECONDEXPANSION:

CELLS ?= $(notdir $(wildcard cells/*))
CONFIG := signoff/requal.toml
TOOLS := tclsh magic klayout xschem ngspice netgen signoff openroad

KIT = $(PDK_ROOT)/ihp-sg13g2
MAGIC = magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM = xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS = $(CELLS:%=build/netlist/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
LEFS = $(CELLS:%=build/lef/%.lef)
DEVICES = build/gds/dev/devices.done
CORNERS = tt ss ff
LIBS = $(CORNERS:%=build/lib/requal_%.lib)
CHARACTERISED = build/lib/characterised.done
BLOCK = build/block/requal_clkgen

.PHONY: all check netlists devices layouts extract views liberty block rails signoff test update datasheets clean

all: signoff

# environment and inputs
check:
	@if [ -z "$(PDK_ROOT)" ]; then echo "make: PDK_ROOT is not set (it must name the folder that holds ihp-sg13g2)"; exit 1; fi
	@if [ ! -d "$(KIT)/libs.tech" ]; then echo "make: no ihp-sg13g2 kit under PDK_ROOT ($(KIT))"; exit 1; fi
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "make: the tool '$$tool' is not on PATH"; exit 1; }; \
	done
	@for cell in $(CELLS); do \
	  for file in cells/$$cell/$$cell.sch cells/$$cell/$$cell.sym cells/$$cell/$$cell.tcl; do \
	    [ -f $$file ] || { echo "make: no cell '$$cell' ($$file is missing)"; exit 1; }; \
	  done; \
	done

netlists: $(NETLISTS)
devices: $(DEVICES)
layouts: $(LAYOUTS)
extract: $(EXTRACTED)
views: $(LEFS)

# schematic netlists, exported by xschem
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym | check
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM) -o $(@D) -N $*.spice.part $< > build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@if grep -q "IS MISSING" $@.part; then grep "IS MISSING" $@.part; rm -f $@.part; exit 1; fi
	@mv $@.part $@

# Kit PCell devices, drawn by KLayout. The kit's PCell library writes its
# preprocessed modules under fixed names in the temporary folder and deletes
# them again, so builds that run side by side (the sign-off's fault copies)
# each get a temporary folder of their own.
$(DEVICES): tech/devices.txt tech/devices.py | check
	@mkdir -p $(@D)/tmp
	@rm -f $@
	TMPDIR=$(abspath $(@D)/tmp) KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r tech/devices.py \
		-rd list=tech/devices.txt -rd out=$(@D)
	@touch $@

# layouts: Magic scripts on the row template
build/gds/%.gds: cells/$$*/$$*.tcl tech/template.tcl $(DEVICES) | check
	@mkdir -p $(@D)
	@rm -f $@
	@echo "magic: $<"
	@if ! $(MAGIC) $< < /dev/null > build/gds/$*.log 2>&1 || [ ! -f $@ ] || grep -q "Error" build/gds/$*.log; then \
	  cat build/gds/$*.log; rm -f $@ $@.part; echo "make: the layout script of $* failed"; exit 1; fi

# netlists with parasitics, by the sign-off's own extraction
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice | check
	signoff extract $(CONFIG) $*

# LEF abstracts; the directions of each cell's pins other than the rails,
# and SPACER for fill cells
PINS_requal_bias = VBN=output
PINS_requal_buf_2 = A=input A_N=input Y=output Y_N=output
PINS_requal_dlat_2 = D=input D_N=input CK=input CK_N=input Q=output Q_N=output
PINS_requal_div2_2 = CK=input CK_N=input I=output I_N=output Q=output Q_N=output
PINS_requal_fill_1 = SPACER
PINS_requal_fill_8 = SPACER

build/lef/%.lef: build/gds/%.gds tech/lef.tcl tech/template.tcl | check
	@mkdir -p $(@D)
	$(MAGIC) tech/lef.tcl $* $< $@ $(PINS_$*) < /dev/null > build/lef/$*.log 2>&1 || { cat build/lef/$*.log; exit 1; }
	@[ -f $@ ] || { cat build/lef/$*.log; echo "make: no LEF written for $*"; exit 1; }

# Liberty at every corner and the Verilog models, by our characteriser
liberty: $(CHARACTERISED)

$(CHARACTERISED): $(EXTRACTED) $(LEFS) $(wildcard char/*.tcl) \
		$(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) $(CONFIG) signoff/requal.limits.toml | check
	@mkdir -p $(@D)
	@rm -f $@
	tclsh char/characterise.tcl -corners "$(CORNERS)" -out build/lib -models build/verilog \
		-work build/char
	@touch $@

# routed block, placed and routed by OpenROAD on the committed LEF and
# merged with the cells' GDS by Magic
block: $(BLOCK).gds

$(BLOCK).odb $(BLOCK).def &: block/requal_clkgen.v block/flow.tcl tech/requal_site.lef \
		$(wildcard lef/*.lef) | check
	@mkdir -p $(@D)
	@rm -f $(BLOCK).odb $(BLOCK).def
	@echo "openroad: block/flow.tcl"
	@openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1 || { \
	  tail -n 30 build/block/flow.log; echo "make: the block flow failed, see build/block/flow.log"; exit 1; }

$(BLOCK).gds: $(BLOCK).def block/gds.tcl $(LAYOUTS) | check
	@rm -f $@
	@echo "magic: block/gds.tcl"
	@if ! $(MAGIC) block/gds.tcl < /dev/null > build/block/gds.log 2>&1 || [ ! -f $@ ] || grep -q "Error" build/block/gds.log; then \
	  cat build/block/gds.log; rm -f $@; echo "make: the GDS of the block was not written"; exit 1; fi

# rail currents of the routed block
rails: $(BLOCK).def | check
	tclsh block/rails.tcl $(BLOCK).def

signoff: $(NETLISTS) $(LAYOUTS) $(EXTRACTED) $(LEFS) $(CHARACTERISED) $(BLOCK).gds
	signoff run $(CONFIG)

# our own tests and the rail check, then the sign-off; some tests read the
# built Liberty and the routed block
test: $(CHARACTERISED) $(BLOCK).gds | check
	tclsh tests/all.tcl
	$(MAKE) rails
	$(MAKE) signoff

# committed copies of the built views
update: $(LEFS) $(CHARACTERISED)
	cp $(LEFS) lef/
	mkdir -p lib
	cp $(LIBS) lib/
	for cell in $(CELLS); do cp build/verilog/$$cell/$$cell.v cells/$$cell/$$cell.v; done

# datasheets from the last sign-off run
datasheets:
	@for cell in $(CELLS); do \
	  [ -f doc/cells/$$cell.rst.in ] || continue; \
	  tclsh char/datasheet.tcl $$cell build/signoff/requal/spec/values.csv \
	    doc/cells/$$cell.rst.in doc/cells/$$cell.rst || exit 1; \
	done

clean:
	rm -rf build
