# Elan-Mirror: layouts, netlists and sign-off of the primitive library and the amplifier on both kits

KITS := sky130 sg13g2
KIT ?= sky130
MAGIC := magic -dnull -noconsole -norcfile
LIBRARY := $(wildcard lib/elan/*.tcl lib/elan/kit/*.tcl) cells/primitives.tcl scripts/build.tcl scripts/delay_bench.tcl scripts/extblock.py
AMPLIFIER := $(wildcard lib/elan/*.tcl lib/elan/kit/*.tcl) blocks/tia/tia.tcl blocks/tia/benches.tcl blocks/tia/build.tcl
CONFIGS := $(KITS:%=signoff/primitives_%.toml) $(KITS:%=signoff/tia_%.toml)

.PHONY: all test primitives tia size reference crossings study study-table build-all tests signoff datasheet clean

all: signoff datasheet

# layouts, schematics and benches of one kit
primitives: build/$(KIT)/built

build/%/built: $(LIBRARY)
	@mkdir -p build/$*
	KIT=$* $(MAGIC) scripts/build.tcl > build/$*/build.log 2>&1 || { tail -n 20 build/$*/build.log; exit 1; }
	@test -f build/$*/benches/mirror.sp || { echo "build of $* wrote no bench"; exit 1; }
	@touch $@

# the amplifier's schematic and benches, from the committed sizes
tia: build/$(KIT)/tia/built

build/%/tia/built: $(AMPLIFIER) blocks/tia/sizes_%.tcl
	@mkdir -p build/$*/tia
	KIT=$* $(MAGIC) blocks/tia/build.tcl > build/$*/tia/build.log 2>&1 || { tail -n 20 build/$*/tia/build.log; exit 1; }
	@test -f build/$*/tia/benches/ac.sp || { echo "build of the amplifier on $* wrote no bench"; exit 1; }
	@touch $@

# Solve the amplifier's sizes on one kit and write its sizes file and report
# (a few minutes of ngspice runs, not part of the test)
size:
	@mkdir -p build/$(KIT)/sizing
	KIT=$(KIT) $(MAGIC) blocks/tia/size.tcl > build/$(KIT)/sizing/size.log 2>&1 || { tail -n 20 build/$(KIT)/sizing/size.log; exit 1; }

# The input bias references worked on the amplifier at the corners and
# crossings, and the crossing screen of the committed sizes: the ac, noise,
# supply, step and power-up benches at the 39 crossings in four wiring cases,
# JOBS workers side by side, one ngspice thread each (not part of the test)
JOBS ?= $(shell nproc)

reference:
	@mkdir -p build/$(KIT)/reference
	KIT=$(KIT) STEP=reference $(MAGIC) blocks/tia/crossings.tcl > build/$(KIT)/reference/reference.log 2>&1 || { tail -n 20 build/$(KIT)/reference/reference.log; exit 1; }

crossings:
	@rm -rf build/$(KIT)/crossings && mkdir -p build/$(KIT)/crossings
	seq 1 $(JOBS) | xargs -P $(JOBS) -I{} sh -c 'KIT=$(KIT) STEP=run SHARD={}/$(JOBS) $(MAGIC) blocks/tia/crossings.tcl > build/$(KIT)/crossings/shard_{}.log 2>&1 || { tail -n 20 build/$(KIT)/crossings/shard_{}.log; exit 1; }'
	KIT=$(KIT) STEP=report $(MAGIC) blocks/tia/crossings.tcl > build/$(KIT)/crossings/report.log 2>&1 || { tail -n 20 build/$(KIT)/crossings/report.log; exit 1; }

# The design study: its attempts over JOBS workers, the final points run
# again at every corner, and its generated page doc/study_$(KIT).rst (about an
# hour of ngspice runs on two cores, not part of the test)
study:
	@rm -rf build/$(KIT)/study && mkdir -p build/$(KIT)/study
	KIT=$(KIT) JOBS=$(JOBS) STEP=all $(MAGIC) blocks/tia/study.tcl > build/$(KIT)/study/study.log 2>&1 || { tail -n 20 build/$(KIT)/study/study.log; exit 1; }

study-table:
	KIT=$(KIT) STEP=table $(MAGIC) blocks/tia/study.tcl > build/$(KIT)/study/table.log 2>&1 || { tail -n 20 build/$(KIT)/study/table.log; exit 1; }
	KIT=$(KIT) STEP=page $(MAGIC) blocks/tia/study.tcl > build/$(KIT)/study/page.log 2>&1 || { tail -n 20 build/$(KIT)/study/page.log; exit 1; }

build-all: $(KITS:%=build/%/built) $(KITS:%=build/%/tia/built)

tests: build-all
	tests/run.sh $(KITS)

# Every configuration, two side by side, one worker each
signoff: build-all
	scripts/signoff.sh $(CONFIGS)

# the datasheet of the primitives, from the last sign-off runs
datasheet:
	tclsh scripts/datasheet.tcl

test: build-all tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
