# cinder-slice build
FILL_CELLS := cinder_fill_1 cinder_fill_2 cinder_fill_4 cinder_fill_8
CELLS := cinder_endtap $(FILL_CELLS) cinder_tgff_1b cinder_lrff_1b cinder_lrffdt_1b
STUDY_CELLS := cinder_lrff_1b cinder_lrffdt_1b cinder_tcff_1b
TCLSH ?= tclsh
SIGNOFF ?= signoff
OPENROAD ?= openroad
CONFIG := signoff/cinder.toml
JOBS ?= 2

LAYOUT_INPUTS := layout/draw.tcl layout/place.tcl layout/lrff_floorplan.tcl rules/template.tcl rules/rules.tcl scripts/views.tcl

.PHONY: all views extract char lib verilog block count test unit signoff sizing sizing-lrff recheck clock-charge study clean fresh

all: views extract lib verilog block

views: $(CELLS:%=build/gds/%.gds) build/lef/cinder_bit.lef

build/gds/%.gds: layout/%.tcl cells/%.cdl $(LAYOUT_INPUTS)
	$(TCLSH) scripts/views.tcl $*

# The committed site LEF is held equal to this one by the sign-off's rebuilt check
build/lef/cinder_bit.lef: rules/template.tcl rules/rules.tcl scripts/site_lef.tcl
	mkdir -p build/lef
	$(TCLSH) scripts/site_lef.tcl $@

extract: views
	$(SIGNOFF) extract $(CONFIG)

# Characterisation of the flip-flops on their extracted netlists: one
# ngspice session per cell and corner, each in a run folder of its own
CHAR_CELLS := cinder_tgff_1b cinder_lrff_1b cinder_lrffdt_1b
LIB_CORNERS := tt_025C_1v80 ss_100C_1v60
CHAR_INPUTS := char/char.tcl study/study.tcl sizing/sizing.tcl scripts/spice.tcl signoff/cinder.toml signoff/cinder.limits.toml
CHAR_RESULTS := $(foreach cell,$(CHAR_CELLS),$(foreach corner,$(LIB_CORNERS),build/char/$(cell)/$(corner).results))

char: $(CHAR_RESULTS)

define char_rule
build/char/%/$(1).results: build/extracted/%.spice $$(CHAR_INPUTS)
	$$(TCLSH) char/char.tcl -cells $$* -corners $(1) -jobs 1
endef
$(foreach corner,$(LIB_CORNERS),$(eval $(call char_rule,$(corner))))

# Liberty of each corner, and the Verilog models with specify values from
# the typical one. The committed copies in lib/ and verilog/ are held equal
# to these by the sign-off's rebuilt check.
LIBS := $(LIB_CORNERS:%=build/lib/cinder_%.lib)
lib: $(LIBS)

build/lib/cinder_%.lib: char/liberty.tcl $(CHAR_INPUTS) $(foreach cell,$(CHAR_CELLS),build/char/$(cell)/%.results build/lef/$(cell).lef)
	$(TCLSH) char/liberty.tcl -corner $* -cells "$(CHAR_CELLS)" -results build/char -lef build/lef -out $@

verilog: $(CHAR_CELLS:%=build/verilog/%.v)

build/verilog/%.v: cells/%.v char/verilog.tcl build/lib/cinder_tt_025C_1v80.lib
	$(TCLSH) char/verilog.tcl -cells $* -lib build/lib/cinder_tt_025C_1v80.lib -out build/verilog

# Captures of a D that leaves the stored value while CLK is low and returns
# before the edge, with a plain capture at the same time beside each:
# 18 mismatch seeds at ss_100C_1v60 with D back at the published setup, and
# the nominal ss devices at -40 C and 1.6 V with D back 4 ns before the edge
.PHONY: d-return
d-return: build/lib/cinder_ss_100C_1v60.lib
	$(TCLSH) char/d_return.tcl -jobs $(JOBS)

# Liberty entries at the smallest load, and the LRFF cells' holds for D
# falling, re-simulated at 2 and 1 ps steps against the Liberty
.PHONY: resimulate
resimulate: $(LIBS)
	$(TCLSH) char/resimulate.tcl -jobs $(JOBS)

# Clock-to-Q balance of the LRFF cells at the corners of their two balance
# rows, on the netlists that make extract wrote: a corner that misses its
# row fails unless signoff/pending lists it (study:recheck:CELL/CORNER)
.PHONY: balance
balance:
	$(TCLSH) sizing/recheck.tcl -cell cinder_lrff_1b -report build/recheck/cinder_lrff_1b.md
	$(TCLSH) sizing/recheck.tcl -cell cinder_lrffdt_1b -report build/recheck/cinder_lrffdt_1b.md

# The demonstration block: OpenROAD places and routes it, Magic streams its GDS
BLOCK := build/block/cinder_demo
block: $(BLOCK).gds

$(BLOCK).odb: block/flow.tcl block/cinder_demo.v block/cinder_demo.sdc $(CELLS:%=build/gds/%.gds) build/lef/cinder_bit.lef rules/template.tcl rules/rules.tcl
	mkdir -p build/block
	$(OPENROAD) -exit -no_init -no_splash block/flow.tcl > build/block/flow.log 2>&1 || { tail -n 20 build/block/flow.log; exit 1; }
	grep -q '^BLOCK DONE$$' build/block/flow.log

$(BLOCK).gds: $(BLOCK).odb scripts/block_gds.tcl
	$(TCLSH) scripts/block_gds.tcl $(BLOCK).def build/mag $@

count:
	$(TCLSH) scripts/count_devices.tcl $(patsubst %,cells/%.cdl,$(sort $(CELLS) $(STUDY_CELLS)))

unit:
	$(TCLSH) tests/all.tcl

# Everything is rebuilt from source before the sign-off judges it
fresh:
	rm -rf build/gds build/lef build/mag build/ext build/extracted build/block build/work/views build/work/block_gds \
		build/char build/lib build/verilog

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit
	$(MAKE) fresh
	$(MAKE) views extract
	$(MAKE) -j$(JOBS) lib verilog
	$(MAKE) d-return
	$(MAKE) resimulate
	$(MAKE) balance
	$(MAKE) block count
	$(MAKE) signoff

# The sizing sweep of a drawn cell on its extracted netlist at the balance
# corners. Its pick is written into the CDL by an edit, and recheck then runs
# the cell drawn at those sizes. Both are slow and not part of test. The LRFF
# cells' sweep keeps today's least CLK-low width at ss, given in ps as
# CLOCK_LOW from make clock-low.
CELL ?= cinder_tgff_1b
sizing: extract
	$(TCLSH) sizing/sweep.tcl -cell $(CELL) -jobs 4 -extracted build/extracted/$(CELL).spice $(if $(CLOCK_LOW),-clock-low $(CLOCK_LOW))

recheck: extract
	$(TCLSH) sizing/recheck.tcl -cell $(CELL)

# OLD names an extracted netlist of an earlier drawing of the same cell
clock-charge: extract
	$(TCLSH) sizing/clock_charge.tcl $(CELL) drawn=build/extracted/$(CELL).spice $(if $(OLD),old=$(OLD))

# The LRFF's sweep on the schematic alone
sizing-lrff:
	$(TCLSH) sizing/sweep.tcl -cell cinder_lrff_1b -jobs 3

# The LRFF study on the schematic at tt and ss. Each bench writes its section
# into build/study and the report joins them, so the benches may run under -j.
# Slow, and not part of test.
STUDY_JOBS ?= 2
STUDY_BENCHES := function hold pulse capture setup threshold
STUDY_INPUTS := study/study.tcl scripts/spice.tcl signoff/cinder.toml $(STUDY_CELLS:%=cells/%.cdl) study/variants/*.cdl

study: doc/lrff_study.md

doc/lrff_study.md: $(STUDY_BENCHES:%=build/study/%.rows) study/report.tcl cells/cinder_tgff_1b.cdl
	$(TCLSH) study/report.tcl -command "make study"

build/study/function.rows: study/function.tcl study/setup.tcl $(STUDY_INPUTS)
	$(TCLSH) study/function.tcl -jobs $(STUDY_JOBS)

build/study/hold.rows: study/hold.tcl $(STUDY_INPUTS)
	$(TCLSH) study/hold.tcl -cells "$(STUDY_CELLS)" -jobs $(STUDY_JOBS)

build/study/pulse.rows: study/pulse.tcl $(STUDY_INPUTS)
	$(TCLSH) study/pulse.tcl -cdl lrff_q_keeper=study/variants/lrff_q_keeper.cdl -jobs $(STUDY_JOBS)

build/study/capture.rows: study/capture.tcl $(STUDY_INPUTS)
	$(TCLSH) study/capture.tcl -jobs $(STUDY_JOBS)

build/study/setup.rows: study/setup.tcl $(STUDY_INPUTS)
	$(TCLSH) study/setup.tcl -jobs $(STUDY_JOBS)

build/study/threshold.rows: study/threshold.tcl $(STUDY_INPUTS)
	$(TCLSH) study/threshold.tcl

# The least CLK-low width of the drawn cells and of the kit's dfxtp_1 at tt
# and ss, on their extracted netlists. Slow, and not part of test.
CLOCK_LOW_CELLS := cinder_tgff_1b cinder_lrff_1b cinder_lrffdt_1b sky130_fd_sc_hd__dfxtp_1
.PHONY: clock-low
clock-low: build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
	$(TCLSH) sizing/clock_low.tcl -cells "$(CLOCK_LOW_CELLS)" -corners "tt_025C_1v80 ss_100C_1v60" -jobs 2

build/extracted/sky130_fd_sc_hd__dfxtp_1.spice:
	$(SIGNOFF) extract $(CONFIG) sky130_fd_sc_hd__dfxtp_1

clean:
	rm -rf build

# The survivors of the fault draw at seed 20261220, each patched into its own
# copy of the project under build/draw_20261220 and run through the study
# benches at tt. Slow, and not part of test.
.PHONY: draw-20261220
draw-20261220:
	$(TCLSH) study/draw.tcl -patches tests/faults/draw_20261220 -folder build/draw_20261220 -jobs 2

# The plain ngspice run and the CLK figures behind the characteriser's hand
# checks, written to tests/cases/char_hand.txt. Not part of test.
.PHONY: char-hand
char-hand: build/extracted/cinder_lrff_1b.spice
	$(TCLSH) char/hand.tcl
