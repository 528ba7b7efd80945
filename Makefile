# cinder-slice build
CELLS := cinder_endtap cinder_tgff_1b
TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG := signoff/cinder.toml

LAYOUT_INPUTS := layout/draw.tcl rules/template.tcl rules/rules.tcl scripts/views.tcl

.PHONY: all views extract count test unit signoff sizing recheck clean fresh

all: views extract

views: $(CELLS:%=build/gds/%.gds) build/lef/cinder_bit.lef

build/gds/%.gds: layout/%.tcl cells/%.cdl $(LAYOUT_INPUTS)
	$(TCLSH) scripts/views.tcl $*

# The committed site LEF is held equal to this one by the sign-off's rebuilt check
build/lef/cinder_bit.lef: rules/template.tcl rules/rules.tcl scripts/site_lef.tcl
	mkdir -p build/lef
	$(TCLSH) scripts/site_lef.tcl $@

extract: views
	$(SIGNOFF) extract $(CONFIG)

count:
	$(TCLSH) scripts/count_devices.tcl $(CELLS:%=cells/%.cdl)

unit:
	$(TCLSH) tests/all.tcl

# Everything is rebuilt from source before the sign-off judges it
fresh:
	rm -rf build/gds build/lef build/mag build/ext build/extracted build/work/views

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit
	$(MAKE) fresh
	$(MAKE) views extract count
	$(MAKE) signoff

# The TGFF sizing sweep on the extracted cell at the five balance corners. Its
# pick is written into the CDL by an edit, and recheck then runs the cell drawn
# at those sizes. Both are slow and not part of test.
sizing: extract
	$(TCLSH) sizing/tgff_sweep.tcl -jobs 4 -extracted build/extracted/cinder_tgff_1b.spice

recheck: extract
	$(TCLSH) sizing/tgff_recheck.tcl

clean:
	rm -rf build
