PDK_ROOT ?= /opt/pdk
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/adc.toml
CORNER ?= tt

.PHONY: all conv sim accuracy test unit signoff crossings records layout clean

all: conv

spice/adc_seq.sp: rtl/adc_seq.sv synth/adc_seq.tcl synth/write_spice.tcl
	mkdir -p build/synth
	yosys -q -c synth/adc_seq.tcl
	tclsh synth/write_spice.tcl build/synth/adc_seq.json $(KIT_SPICE) $@

# signoff sim also reports the model row, which has no figure until the model exists
CONV_LOG := build/signoff/adc.sim.conv/spec/conv/$(CORNER)/command.log
conv: spice/adc_seq.sp
	-signoff sim $(CONFIG) conv --corner $(CORNER)
	grep -E '^(level code|max_err_lsb|offset_lsb|gain_err_pct)' $(CONV_LOG)

# one bench at one corner: make sim BENCH=ota CORNER=ss_cold
sim: spice/adc_seq.sp
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one conversion at the configured reltol and at a tenth of it
accuracy: spice/adc_seq.sp
	-signoff sim $(CONFIG) accuracy --corner tt
	grep -E '^(note|residue_change_lsb|digits_changed)' build/signoff/adc.sim.accuracy/spec/accuracy/tt/run.log

records:
	tclsh tests/cases/make_records.tcl

unit:
	tclsh tests/all.tcl

signoff: spice/adc_seq.sp
	signoff run $(CONFIG)

test: unit signoff

# the supply, temperature and passive crossings, outside CI, three runs at once
crossings: spice/adc_seq.sp
	signoff run -j 3 crossings/crossings.toml; status=$$?; \
	echo "results in build/signoff/crossings: report.json, spec/table.md, spec/values.csv"; \
	exit $$status

# drawn cells of the stage core, from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/pcea_sc.mag build/layout/ota_core.mag

build/layout/pcea_sc.mag: layout/pcea_sc.tcl spice/pcea_sc.sp
	mkdir -p build/layout
	$(MAGIC) layout/pcea_sc.tcl < /dev/null > build/layout/pcea_sc.log 2>&1
	grep '^CELL' build/layout/pcea_sc.log || (tail -20 build/layout/pcea_sc.log; exit 1)

build/layout/ota_core.mag: layout/ota.tcl spice/ota_core.sp spice/ota_nboost.sp spice/ota_pboost.sp spice/ota_cmfb.sp
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/ota.tcl < /dev/null > ota.log 2>&1 || (tail -3 ota.log; exit 1)
	grep '^CELL' build/layout/ota.log

# the pictures in layout/, redrawn by hand after a layout change
layout/pcea_sc.png: build/layout/pcea_sc.mag layout/render.py
	klayout -zz -rd gds=build/layout/pcea_sc.gds -rd png=$@ -r layout/render.py

clean:
	rm -rf build
