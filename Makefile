# ----------------------------------------------------------------------------
# Makefile    build, simulate and sign off the Wenra channel
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= typical
SUMMARY  := awk '/^all.tcl:/ { print "cases: " $$5 " passed, " $$9 " failed" }' build/cases.txt

CROSSINGS     := ff_hot_low,ss_cold_pixel_high,ss_bcs,ff_wcs
SHORT_BENCHES := ota_dc ota_loop linearity offset testpath channel pixel shifter

.PHONY: all netlists rtl layout layout-plot build cases signoff test channel column-settle sim sequencer \
        sequencer-flow plots crossings ramps test-sequence

all: build

build: netlists rtl layout

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the file is checked.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.xschem.txt 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat $(@D)/$*.xschem.txt; exit 1; }

# ----------------------------------------------------------------------------
# Sampling core layout
# ----------------------------------------------------------------------------

layout: build/layout/sc_core.gds

# Magic waits on its prompt after a script error, so stdin is closed and the
# GDS is checked.
build/layout/sc_core.gds: layout/sc_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/sc_core.magic.txt 2>&1
	@test -s $@ || { tail -20 $(@D)/sc_core.magic.txt; exit 1; }
	@grep 'magic drc' $(@D)/sc_core.magic.txt

layout-plot: build/layout/sc_core.gds
	klayout -b -r doc/plots/sc_core_layout.py -rd gds=$< -rd png=doc/plots/sc_core_layout.png

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/column_sequencer.vvp

build/rtl/column_sequencer.vvp: rtl/column_sequencer.sv rtl/column_sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s column_sequencer_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Cases, sign-off and single runs
# ----------------------------------------------------------------------------

cases:
	@mkdir -p build
	@status=0; tclsh tests/all.tcl >build/cases.txt 2>&1 || status=$$?; \
	  cat build/cases.txt; exit $$status

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*$$' signoff/pending

# The case count is printed again last, as the run's closing line.
test: build cases signoff
	@$(SUMMARY)

channel: build
	signoff sim signoff/wenra.toml channel --corner typical

column-settle: build
	signoff sim signoff/wenra.toml column_settle --corner slow_hot

sim: build
	signoff sim signoff/wenra.toml $(BENCH) --corner $(CORNER)

sequencer: rtl
	tclsh tests/sequencer/run.tcl bench
	tclsh tests/sequencer/run.tcl reset

sequencer-flow:
	bash flow/sequencer/run.sh

# Crossing corners, outside CI. Each bench has its own folder and time-out, and
# --samples 0 runs the offset bench once without mismatch.
crossings: build
	@status=0; for bench in $(SHORT_BENCHES); do \
	  timeout 20m signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	    -j 2 --out build/crossings/$$bench || { echo "crossings: signoff sim $$bench exited $$?"; status=1; }; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Pixel ramps and the test sequence, outside CI
# ----------------------------------------------------------------------------

SWEEP_CORNERS := typical slow_cold slow_hot fast_cold
RAMP_LEVELS   := 0 29n 58n 87n 116n
RAMP_RUNS     := $(foreach level,$(RAMP_LEVELS),$(SWEEP_CORNERS:%=build/ramps/$(level)/%.txt))
SEQUENCE_RUNS := $(SWEEP_CORNERS:%=build/sequence/%.txt)

# One signoff run per corner and level, in its own folder with a 30 minute
# time-out, two at a time. A failed run keeps its log and exit status for
# the table and stops no other run; the table script exits 1 after it.
ramps: build
	rm -rf build/ramps
	$(MAKE) --no-print-directory -j 2 $(RAMP_RUNS)
	tclsh benches/sweeps.tcl ramps build/ramps

test-sequence: build
	rm -rf build/sequence
	$(MAKE) --no-print-directory -j 2 $(SEQUENCE_RUNS)
	tclsh benches/sweeps.tcl sequence build/sequence build/ramps

build/ramps/%.txt:
	@mkdir -p $(@D)
	@echo "ramp at $(*F), exposure_current = $(*D)"
	@status=0; timeout 30m signoff sim benches/sweeps.toml ramp --corner $(*F) \
	  --at exposure_current=$(*D) --out build/ramps/$* >$@ 2>&1 || status=$$?; \
	  echo "exit $$status" >>$@

build/sequence/%.txt:
	@mkdir -p $(@D)
	@echo "test sequence at $*"
	@status=0; timeout 30m signoff sim benches/sweeps.toml sequence --corner $* \
	  --out build/sequence/$* >$@ 2>&1 || status=$$?; \
	  echo "exit $$status" >>$@

# Redraws the committed figure from the last whole sign-off run.
plots:
	gnuplot -e "record='build/signoff/wenra/spec/channel/typical/channel.txt'; corner='typical'" doc/plots/channel.gp
