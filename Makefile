PDK_ROOT ?= /opt/pdk
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/adc.toml
CORNER ?= tt

.PHONY: all conv sim accuracy logic flow test unit signoff crossings records layout extracted plots clean

all: conv

spice/adc_seq.sp: rtl/adc_seq.sv synth/adc_seq.tcl synth/write_spice.tcl
	mkdir -p build/synth
	yosys -q -c synth/adc_seq.tcl
	tclsh synth/write_spice.tcl build/synth/adc_seq.json $(KIT_SPICE) $@

# signoff sim's status is ignored, so that the lines below show even when a row fails
CONV_LOG := build/signoff/adc.sim.conv/spec/conv/$(CORNER)/command.log
conv: spice/adc_seq.sp extracted
	-signoff sim $(CONFIG) conv --corner $(CORNER)
	grep -E '^(level code|max_err_lsb|offset_lsb|gain_err_pct|model level code|model_diff_lsb)' $(CONV_LOG)

# one bench at one corner: make sim BENCH=ota CORNER=ss_cold
sim: spice/adc_seq.sp extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one conversion at the configured options and at reltol 1e-5
accuracy: spice/adc_seq.sp extracted
	-signoff sim checks/accuracy.toml accuracy --corner tt
	grep -E '^(note|residue_change_lsb|digits_changed)' build/signoff/accuracy.sim.accuracy/spec/accuracy/tt/run.log

# the conversion control in Icarus around the model, and its reset test; signoff sim reads the
# [spice] includes even for a bench without corners, hence the kit cells
logic: build/kitcells.spice
	signoff sim $(CONFIG) logic

# the conversion control through the stock OpenROAD flow, results in build/flow
flow: build/kitcells.spice
	signoff sim $(CONFIG) flow

records:
	tclsh tests/cases/make_records.tcl

unit:
	tclsh tests/all.tcl

signoff: spice/adc_seq.sp extracted
	signoff run $(CONFIG)
	signoff run signoff/core.toml

test: unit signoff

# the supply, temperature and passive crossings, outside CI, three runs at once
crossings: spice/adc_seq.sp extracted
	signoff run -j 3 crossings/crossings.toml; status=$$?; \
	echo "results in build/signoff/crossings: report.json, spec/table.md, spec/values.csv"; \
	exit $$status

# drawn cells of the stage core, from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/pcea_sc.mag build/layout/ota_core.mag build/layout/stage_core.mag

build/layout/pcea_sc.mag: layout/pcea_sc.tcl layout/common.tcl spice/pcea_sc.sp
	mkdir -p build/layout
	$(MAGIC) layout/pcea_sc.tcl < /dev/null > build/layout/pcea_sc.log 2>&1
	grep '^CELL' build/layout/pcea_sc.log || (tail -20 build/layout/pcea_sc.log; exit 1)

build/layout/ota_core.mag: layout/ota.tcl layout/common.tcl spice/ota_core.sp spice/ota_nboost.sp spice/ota_pboost.sp spice/ota_cmfb.sp
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/ota.tcl < /dev/null > ota.log 2>&1 || (tail -3 ota.log; exit 1)
	grep '^CELL' build/layout/ota.log

build/layout/stage_core.mag: layout/stage_core.tcl layout/common.tcl spice/stage_core.sp build/layout/pcea_sc.mag build/layout/ota_core.mag
	cd build/layout && $(MAGIC) ../../layout/stage_core.tcl < /dev/null > stage_core.log 2>&1 || (tail -3 stage_core.log; exit 1)
	grep '^CELL' build/layout/stage_core.log || (tail -20 build/layout/stage_core.log; exit 1)

# extracted netlists of the cells in signoff/core.toml, and the same with their fingers merged
CORE_CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' signoff/core.toml | tr -d '",')
extracted: layout build/kitcells.spice
	test -n "$(CORE_CELLS)" || (echo "no cells list in signoff/core.toml" >&2; exit 1)
	signoff extract signoff/core.toml
	mkdir -p build/merged
	for cell in $(CORE_CELLS); do \
	  tclsh tools/merge_fingers.tcl build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# The kit cells that the simulations use, from the kit's layout with their junctions and wiring.
# The kit's own netlists carry no junction areas, so the internal nodes of its flip-flops have
# almost no capacitance, and a flip-flop could change state between clock edges in a long run.
KIT_CELLS = sky130_fd_sc_hd__inv_1 $(shell awk '/sky130_fd_sc_hd__/ {print $$NF}' spice/adc_seq.sp | sort -u)
build/kitcells.spice: spice/adc_seq.sp
	signoff extract signoff/core.toml $(KIT_CELLS)
	echo "* kit cells extracted from the kit's layout by make build/kitcells.spice" > $@
	for cell in $(KIT_CELLS); do cat build/extracted/$$cell.spice >> $@ || exit 1; done

# the picture in layout/, redrawn by hand after a layout change
layout/stage_core.png: build/layout/stage_core.mag layout/render.py
	klayout -zz -rd gds=build/layout/stage_core.gds -rd png=$@ -rd width=1000 -r layout/render.py

# plots in doc/ from the last signoff run of adc.toml, redrawn by hand after a sign-off; the
# model's spectrum is drawn at the corner of the lowest SNDR, given as MODEL_CORNER
RUN := build/signoff/adc/spec
MODEL_CORNER ?= ff_hot
PLOT_PYTHON := build/plotenv/bin/python
$(PLOT_PYTHON):
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib
plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots/residue.py $(RUN)/stage/tt_sample_1/points.txt doc/residue.png
	$(PLOT_PYTHON) doc/plots/levels.py doc/levels.png tt=$(RUN)/conv/tt/command.log \
	  ss_cold=$(RUN)/conv/ss_cold/command.log ff_hot=$(RUN)/conv/ff_hot/command.log
	$(PLOT_PYTHON) doc/plots/spectrum.py $(RUN)/model/$(MODEL_CORNER)/sine/codes.txt 2039 \
	  "model, $(MODEL_CORNER)" doc/spectrum.png

clean:
	rm -rf build
