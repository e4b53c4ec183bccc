# ts33: layouts, views, characterisation and sign-off
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := ts33_inv_1 ts33_inv_2 ts33_lsup_se_1 ts33_lsup_cc_1 ts33_isolo_1 ts33_tap ts33_fill_1 ts33_fill_2 ts33_fill_4 ts33_fill_8
LOGIC := ts33_inv_1 ts33_inv_2 ts33_lsup_se_1 ts33_lsup_cc_1 ts33_isolo_1
CORNERS := typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C
TYPICAL := build/lib/ts33_typ_1p2V_3p3V_25C.lib
JOBS ?= $(shell nproc)
TOOLS := magic signoff ngspice openroad sta yosys klayout tclsh python3
CHAR := char/char.tcl char/corners.tcl char/cells.tcl char/sim.tcl char/jobs.tcl char/liberty.tcl

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/ts33_%.lib)
VERILOG := $(LOGIC:%=build/verilog/%.v)
LEF := build/lef/ts33.lef
BLOCK := build/block/ts33_block.odb

# prints how long a stage took, for the CI budget
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all layout extract characterise views views-update block tests datasheet test tools clean

# a recipe that fails leaves no target it has touched
.DELETE_ON_ERROR:

all: views block

layout: $(GDS) $(LEF)

# Magic exits 0 after an error in its script and may write a LEF elsewhere,
# so the old views go first and the exit code, both views, the log and the
# cell box of the written GDS must agree
build/gds/%.gds: layout/cells/%.tcl $(wildcard layout/lib/*.tcl) layout/build.tcl layout/bounds.py | tools
	@mkdir -p build/log
	@rm -f $@ build/lef/$*.lef
	@test -f $(MAGICRC) || { echo "$*: no Magic setup $(MAGICRC), so PDK_ROOT is unset or wrong"; exit 1; }
	@echo "CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl"
	@CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		> build/log/$*.magic.log 2>&1 < /dev/null; status=$$?; \
	errors=$$(grep -i -E 'error|unrecognized|unknown|cannot|can.t|couldn.t|could not|doesn.t exist|not found|no such|usage:|exactly one|invalid|illegal|fatal|abort' \
		build/log/$*.magic.log); \
	faults=; \
	[ $$status -eq 0 ] || faults="$$faults, Magic exit $$status"; \
	[ -z "$$errors" ] || faults="$$faults, an error in its log"; \
	[ -s $@ ] || faults="$$faults, no GDS"; \
	[ -s build/lef/$*.lef ] || faults="$$faults, no LEF"; \
	if [ -z "$$faults" ] && ! bounds=$$(python3 layout/bounds.py $@ build/lef/$*.lef 2>&1); then \
		errors="$$bounds"; faults="$$faults, geometry outside the cell box"; \
	fi; \
	if [ -n "$$faults" ]; then \
		rm -f $@ build/lef/$*.lef; \
		[ -z "$$errors" ] || printf '%s\n' "$$errors" | head -5; \
		echo "$*: no views from layout/cells/$*.tcl ($${faults#, }), see build/log/$*.magic.log"; \
		exit 1; \
	fi

# the site, then every cell in the order of CELLS; Magic writes the cell LEFs with the GDS
$(LEF): layout/library_lef.tcl layout/ts33_site.lef $(GDS)
	tclsh layout/library_lef.tcl $@ layout/ts33_site.lef $(CELLS:%=build/lef/%.lef)

extract: $(EXTRACTED)

# one signoff run extracts every cell
$(EXTRACTED) &: $(GDS) $(CELLS:%=cells/%.spice) signoff/ts33.toml | tools
	signoff extract signoff/ts33.toml $(CELLS)

characterise: $(LIBS)

# every job in its own folder, run in parallel, then one Liberty per corner
$(LIBS) &: $(EXTRACTED) $(CHAR) signoff/ts33.limits.toml signoff/ts33.toml | tools
	tclsh char/char.tcl plan
	$(MAKE) --no-print-directory -f build/char/jobs.mk -j$(JOBS) -k
	tclsh char/char.tcl liberty $(CORNERS)

build/verilog/%.v: verilog/%.v $(TYPICAL) char/specify.py | tools
	@mkdir -p build/verilog
	python3 char/specify.py $(TYPICAL) $< $@

# every cell's schematic in the order of CELLS, for a user's LVS of a block
build/cdl/ts33.cdl: cells/library_netlist.tcl $(CELLS:%=cells/%.spice) | tools
	tclsh cells/library_netlist.tcl cells $@ $(CELLS)

views: $(GDS) $(LEF) $(LIBS) $(VERILOG) build/cdl/ts33.cdl

block: $(BLOCK) build/block/ts33_block.gds build/block/antenna.rpt

# the kit's antenna deck on the merged GDS, which fails on any violation
build/block/antenna.rpt: build/block/ts33_block.gds block/antenna.tcl | tools
	tclsh block/antenna.tcl build/block/ts33_block.gds ts33_block build/block/antenna > $@ || { cat $@; exit 1; }
	@cat $@

# the flow writes the DEF, the database and the netlist together; the old block goes
# first, so that a failed run leaves nothing that a check could take for new
$(BLOCK): block/flow.tcl block/supplies.tcl block/repair.tcl block/netlist.tcl block/ts33_block.cfg block/ts33_block.v block/ts33_block.sdc $(GDS) $(LEF) $(LIBS) | tools
	@rm -rf build/block
	@mkdir -p build/log
	CONFIG=block/ts33_block.cfg openroad -exit -no_init block/flow.tcl > build/log/block.log 2>&1 || { tail -30 build/log/block.log; exit 1; }
	@test -s build/block/ts33_block.def || { echo "block: no DEF written"; exit 1; }

build/block/ts33_block.gds: $(BLOCK) block/stream.py | tools
	python3 block/stream.py build/block/ts33_block.def build/gds $@

# copy rebuilt views over the committed ones after a change
views-update: views
	cp $(LEF) lef/
	mkdir -p lib && cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	mkdir -p cdl && cp build/cdl/ts33.cdl cdl/

tests: tools
	tclsh tests/all.tcl

# run after make test, so that build/lib and the bench figures are there
datasheet:
	python3 char/datasheet.py $$(git rev-parse --short HEAD) doc/datasheet.rst

test: tools
	$(call timed,layouts,$(MAKE) --no-print-directory -j$(JOBS) layout)
	$(call timed,extraction,$(MAKE) --no-print-directory extract)
	$(call timed,characterisation,$(MAKE) --no-print-directory characterise)
	$(call timed,views,$(MAKE) --no-print-directory views)
	$(call timed,block,$(MAKE) --no-print-directory block)
	$(call timed,own tests,$(MAKE) --no-print-directory tests)
	$(call timed,signoff,signoff run signoff/ts33.toml)
	$(call timed,tests on signoff's figures,tclsh tests/all.tcl $(patsubst tests/%,%,$(wildcard tests/signed/*.test)))
	@echo "signoff/pending:"
	@cat signoff/pending

# every tool and Python package that the build calls, so that a missing one is named
tools:
	@for tool in $(TOOLS); do \
		command -v $$tool > /dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@python3 -c 'import liberty.parser, klayout.db' 2> /dev/null || \
		{ echo "make: python3 cannot import liberty.parser and klayout.db (pip packages liberty-parser and klayout)" >&2; exit 1; }
	@echo 'exit [catch {package require tdom}]' | tclsh > /dev/null 2>&1 || \
		{ echo "make: tclsh cannot load the package tdom (Debian package tdom)" >&2; exit 1; }

clean:
	rm -rf build
