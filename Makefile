# cinder-slice build
CELLS := cinder_endtap cinder_tgff_1b
TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG := signoff/cinder.toml

LAYOUT_INPUTS := layout/draw.tcl rules/template.tcl rules/rules.tcl scripts/views.tcl

.PHONY: all views extract count test unit signoff sizing clean fresh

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

# The TGFF sizing sweep of the five balance corners; slow, not part of test
sizing:
	$(TCLSH) sizing/tgff_sweep.tcl

clean:
	rm -rf build
