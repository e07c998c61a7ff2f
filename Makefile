# Brovek analog: primitive library layouts, tests and sign-off

SHELL = /bin/bash
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF = signoff

PRIM_CELLS = pair_n pair_n8 pair_p pair_p8 pair_ps pair_n_small mirror_n mirror_p switch_rail switch_midrail mim_int1 mim_int2 res_cmfb res_small bank_n bank_p
CELLS = $(PRIM_CELLS) enclosure_np composite ota_pair ota_sense ota_amp ota comparator
COMPOSITE_PARTS = pair_ps mirror_p mirror_n switch_midrail
GDS = $(CELLS:%=build/gds/%.gds)
PRIMS = $(wildcard prims/*.tcl)
STUDIES = transfer osr spread swing compare sinc bench

.PHONY: all layouts extract test check-rings check-rings-library signoff images clean study $(STUDIES:%=study-%)

all: layouts signoff

layouts: $(GDS)

$(PRIM_CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/%.tcl layout/prim_cell.tcl $(PRIMS)
	@mkdir -p build/logs
	@CELL=$* $(MAGIC) layout/prim_cell.tcl > build/logs/layout_$*.log 2>&1 || \
		{ grep -A20 "layout failed" build/logs/layout_$*.log; exit 1; }
	@test -s $@ && echo "layout $*"

build/gds/enclosure_np.gds: cells/enclosure_np.tcl layout/enclosure_np.tcl $(PRIMS)
	@mkdir -p build/logs
	@$(MAGIC) layout/enclosure_np.tcl > build/logs/layout_enclosure_np.log 2>&1 || \
		{ grep -A20 "layout failed" build/logs/layout_enclosure_np.log; exit 1; }
	@test -s $@ && echo "layout enclosure_np"

build/gds/composite.gds: cells/composite.tcl layout/composite.tcl $(COMPOSITE_PARTS:%=cells/%.tcl) $(PRIMS)
	@mkdir -p build/logs
	@$(MAGIC) layout/composite.tcl > build/logs/layout_composite.log 2>&1 || \
		{ grep -A20 "layout failed" build/logs/layout_composite.log; exit 1; }
	@test -s $@ && echo "layout composite"

build/gds/ota_pair.gds: cells/ota_pair.tcl layout/ota_pair.tcl layout/composite.tcl $(PRIMS)
	@mkdir -p build/logs
	@$(MAGIC) layout/ota_pair.tcl > build/logs/layout_ota_pair.log 2>&1 || \
		{ grep -A20 "layout failed" build/logs/layout_ota_pair.log; exit 1; }
	@test -s $@ && echo "layout ota_pair"

build/gds/ota_sense.gds: cells/ota_sense.tcl cells/res_cmfb.tcl layout/ota_sense.tcl layout/composite.tcl $(PRIMS)
	@mkdir -p build/logs
	@$(MAGIC) layout/ota_sense.tcl > build/logs/layout_ota_sense.log 2>&1 || \
		{ grep -A20 "layout failed" build/logs/layout_ota_sense.log; exit 1; }
	@test -s $@ && echo "layout ota_sense"

build/gds/ota_amp.gds: cells/ota_amp.tcl cells/ota_pair.tcl layout/column.tcl layout/ota_amp.tcl layout/ota_pair.tcl layout/composite.tcl $(PRIMS)
	@mkdir -p build/logs
	@$(MAGIC) layout/ota_amp.tcl > build/logs/layout_ota_amp.log 2>&1 || \
		{ grep -A20 "layout failed" build/logs/layout_ota_amp.log; exit 1; }
	@test -s $@ && echo "layout ota_amp"

build/gds/ota.gds: cells/ota.tcl cells/ota_amp.tcl cells/ota_pair.tcl cells/ota_sense.tcl cells/res_cmfb.tcl \
		layout/ota.tcl layout/column.tcl layout/ota_amp.tcl layout/ota_pair.tcl layout/ota_sense.tcl layout/composite.tcl $(PRIMS)
	@mkdir -p build/logs
	@$(MAGIC) layout/ota.tcl > build/logs/layout_ota.log 2>&1 || \
		{ grep -A20 "layout failed" build/logs/layout_ota.log; exit 1; }
	@test -s $@ && echo "layout ota"

build/gds/comparator.gds: cells/comparator.tcl layout/comparator.tcl layout/column.tcl layout/composite.tcl $(PRIMS)
	@mkdir -p build/logs
	@$(MAGIC) layout/comparator.tcl > build/logs/layout_comparator.log 2>&1 || \
		{ grep -A20 "layout failed" build/logs/layout_comparator.log; exit 1; }
	@test -s $@ && echo "layout comparator"

extract: layouts
	$(SIGNOFF) extract signoff/prims.toml

test: layouts extract
	tclsh tests/all.tcl

# the cells of signoff/prims.toml, for its ring fault
LIBRARY_CELLS = $(PRIM_CELLS) enclosure_np composite

check-rings-library: RING_CELLS = $(LIBRARY_CELLS)
check-rings: RING_CELLS = $(CELLS)
check-rings check-rings-library: layouts
	@entries=$$(for cell in $(RING_CELLS); do tclsh layout/ring_nets.tcl $$cell || exit 1; done) || exit 1; \
		RINGS_GDS_DIR=build/gds RINGS_CELLS="$$entries" \
		$(MAGIC) checks/run_rings.tcl 2>&1 | grep -E '^[^ ]+: (pass|fail)|^rings' ; \
		exit $${PIPESTATUS[0]}

signoff: layouts
	$(SIGNOFF) run signoff/prims.toml

images: layouts
	@mkdir -p doc/images
	@for cell in $(CELLS); do \
		klayout -zz -r doc/render.py -rd gds=build/gds/$$cell.gds -rd out=doc/images/$$cell.png || exit 1; \
	done

# Loop study, one report a part in build/study
study: $(STUDIES:%=study-%)

$(STUDIES:%=study-%): study-%:
	@mkdir -p build/study
	@tclsh model/study.tcl $* | tee build/study/$*.txt; exit $${PIPESTATUS[0]}

clean:
	rm -rf build
