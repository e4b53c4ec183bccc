# ts33: layouts, views and sign-off
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := ts33_inv_1 ts33_tap
GDS := $(CELLS:%=build/gds/%.gds)
JOBS ?= $(shell nproc)

# prints how long a stage took, for the CI budget
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all layout lef-update test signoff clean

all: layout

layout: $(GDS)

build/gds/%.gds: layout/cells/%.tcl layout/lib/template.tcl layout/build.tcl
	@mkdir -p build/log
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		> build/log/$*.magic.log 2>&1 < /dev/null
	@test -s $@ && test -s build/lef/$*.lef || { tail -20 build/log/$*.magic.log; exit 1; }

# copy rebuilt abstracts over the committed ones after a layout change
lef-update: layout
	cp $(CELLS:%=build/lef/%.lef) lef/

signoff:
	$(call timed,signoff,signoff run signoff/ts33.toml)

test:
	$(call timed,layouts,$(MAKE) --no-print-directory -j$(JOBS) layout)
	$(call timed,signoff,signoff run signoff/ts33.toml)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
