# Elan-Mirror: layouts, netlists and sign-off of the primitive library on both kits

KITS := sky130 sg13g2
KIT ?= sky130
MAGIC := magic -dnull -noconsole -norcfile
LIBRARY := $(wildcard lib/elan/*.tcl lib/elan/kit/*.tcl) cells/primitives.tcl scripts/build.tcl scripts/extblock.py

.PHONY: all test primitives build-all tests signoff datasheet clean

all: signoff datasheet

# layouts, schematics and benches of one kit
primitives: build/$(KIT)/built

build/%/built: $(LIBRARY)
	@mkdir -p build/$*
	KIT=$* $(MAGIC) scripts/build.tcl > build/$*/build.log 2>&1 || { tail -n 20 build/$*/build.log; exit 1; }
	@test -f build/$*/benches/mirror.sp || { echo "build of $* wrote no bench"; exit 1; }
	@touch $@

build-all: $(KITS:%=build/%/built)

tests: build-all
	tests/run.sh $(KITS)

# Both primitive configurations run side by side, one worker each
signoff: build-all
	scripts/signoff.sh $(KITS:%=signoff/primitives_%.toml)

# the datasheet of the primitives, from the last sign-off runs
datasheet:
	tclsh scripts/datasheet.tcl

test: build-all tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
