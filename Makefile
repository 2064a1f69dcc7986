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
CORNERS  := typical,slow_cold,slow_hot,fast_cold
comma    := ,
SUMMARY  := awk '/^all.tcl:/ { print "cases: " $$5 " passed, " $$9 " failed" }' build/cases.txt

CROSSINGS     := ff_hot_low,ss_cold_pixel_high,ss_bcs,ff_wcs
SHORT_BENCHES := ota_dc ota_loop linearity offset testpath channel pixel shifter
GAIN_BENCHES  := channel_2x ota_loop_2x linearity_2x testpath_2x

# signoff gives each planted fault an equal share of -j, and a fault runs its
# corners one after another on a share of one. The channel's run asks for
# 20, so that each of its five faults runs its four corners at once; the
# spec stage then queues 20 simulations on the machine's cores.
SIGNOFF_JOBS  := 20
PLOT_BENCHES  := ota_dc ota_loop linearity

.PHONY: all netlists rtl layout layout-plot build cases signoff test channel column-settle sim sequencer \
        sequencer-flow plots plot-runs crossings schematic splitlength noise model model-params model-linearity \
        ramps test-sequence power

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
# Drawn blocks
# ----------------------------------------------------------------------------

LAYOUTS := $(filter-out paint,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic waits on its prompt after a script error, so stdin is closed and the
# GDS and LEF are checked.
build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p $(@D)
	rm -f $@ build/layout/$*.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.magic.txt 2>&1
	@test -s $@ && test -s build/layout/$*.lef || { tail -20 $(@D)/$*.magic.txt; exit 1; }
	@grep 'magic drc' $(@D)/$*.magic.txt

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

# The drawn blocks' own sign-offs are short and run on one core each beside
# the channel's; each log is printed when the channel's run has ended.
BLOCKS := $(filter-out signoff/wenra.toml,$(CONFIGS))

signoff: build
	@status=0; pids=""; \
	for config in $(BLOCKS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j 1 >build/signoff-$$name.txt 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	signoff run signoff/wenra.toml -j $(SIGNOFF_JOBS) || status=1; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; cat build/signoff-$${entry#*:}.txt; \
	done; \
	exit $$status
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

# ----------------------------------------------------------------------------
# Channel model
# ----------------------------------------------------------------------------
# The model bench at every corner; the typical parameters that the sequencer
# bench reads, committed; fine linearity of the model from each corner's run.

# The params_drift row stands at typical alone, so signoff sim reports it
# unmeasured at the other corners; every corner's parameter file is checked.
model: build
	-timeout 40m signoff sim signoff/wenra.toml model --corner $(CORNERS) -j 4 --out build/model
	@for corner in $(subst $(comma), ,$(CORNERS)); do \
	  test -s build/model/spec/model/$$corner/model.params || { echo "model: no parameters at $$corner"; exit 1; }; \
	done

# The run's own params_drift row fails whenever the committed file is stale,
# which is why it is rewritten, so only a missing parameter file stops here.
# SCHEMATIC=1 simulates every block from its schematic.
model-params: build
	-timeout 20m signoff sim signoff/wenra.toml model --corner typical $(if $(SCHEMATIC),--schematic) \
	  --out build/model-params
	@test -s build/model-params/spec/model/typical/model.params
	{ echo "# Generated by make model-params from the model bench at the typical corner,"; \
	  echo "# $(if $(SCHEMATIC),with every block from its schematic,on the drawn sampling core). Do not edit."; \
	  grep -v '^#' build/model-params/spec/model/typical/model.params; } >model/typical.params

model-linearity: model
	@for corner in $(subst $(comma), ,$(CORNERS)); do \
	  echo "$$corner:"; \
	  tclsh model/linearity.tcl build/model/spec/model/$$corner/model.params \
	    build/model-linearity/$$corner.txt || exit 1; \
	done

# Crossing corners, outside CI. Each bench has its own folder and time-out, and
# --samples 0 runs the offset bench once without mismatch.
crossings: build
	@status=0; for bench in $(SHORT_BENCHES) overrange overrange_2x; do \
	  timeout 20m signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	    -j 2 --out build/crossings/$$bench || { echo "crossings: signoff sim $$bench exited $$?"; status=1; }; \
	done; exit $$status

# The schematic side of the tables in the README and the datasheet: the short
# benches with every drawn block simulated from its schematic, outside CI.
schematic: build
	sed 's/xota_f1/xota.f1/g; s#^\.include \([a-z_]*\.spice\)$$#.include ../benches/\1#' \
	  benches/channel.sp >build/channel_schematic.sp
	@status=0; for bench in $(filter-out channel shifter,$(SHORT_BENCHES)) overrange overrange_2x $(GAIN_BENCHES); do \
	  timeout 20m signoff sim signoff/wenra.toml $$bench --schematic --corner $(CORNERS) --samples 0 \
	    -j 8 --out build/schematic/$$bench || { echo "schematic: signoff sim $$bench exited $$?"; status=1; }; \
	done; \
	timeout 20m signoff sim benches/schematic.toml channel_schematic --schematic --corner $(CORNERS) \
	  -j 8 --out build/schematic/channel || { echo "schematic: signoff sim channel exited $$?"; status=1; }; \
	exit $$status

# Split-length study at the four corners. The bench has no row, so signoff run
# never reaches it.
splitlength: build
	timeout 10m signoff sim signoff/wenra.toml splitlength --corner $(CORNERS) -j 2 --out build/splitlength

# Noise estimate in both gains at the four corners, outside CI. The 2x run
# still starts when the 1x run fails.
noise: build
	@status=0; \
	timeout 20m signoff sim signoff/wenra.toml noise --corner $(CORNERS) -j 2 \
	  --out build/noise || { echo "noise: 1x run exited $$?"; status=1; }; \
	timeout 20m signoff sim signoff/wenra.toml noise --corner $(CORNERS) -j 2 --at gain_2x=1 \
	  --out build/noise_2x || { echo "noise: 2x run exited $$?"; status=1; }; \
	exit $$status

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

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# The runs behind the plots, one folder a bench under build/plots/.
plot-runs: build
	timeout 20m signoff sim signoff/wenra.toml channel --corner typical --out build/plots/channel
	@for bench in $(PLOT_BENCHES); do \
	  timeout 40m signoff sim signoff/wenra.toml $$bench --corner $(CORNERS) -j 2 \
	    --out build/plots/$$bench || exit 1; \
	done

# Redraws every plot from build/plots/BENCH (make plot-runs) and
# build/splitlength (make splitlength); nothing is simulated here. The
# generators need matplotlib (python3 -m pip install matplotlib).
plots:
	python3 doc/plots/channel_read.py
	python3 doc/plots/ota_gain.py
	python3 doc/plots/ota_bode.py
	python3 doc/plots/linearity.py
	python3 doc/plots/splitlength.py

# ----------------------------------------------------------------------------
# Power breakdown, outside CI
# ----------------------------------------------------------------------------
# Static power of the bias tree, OTA and sink at the four corners; the
# datasheet gives the drivers and level shifters as the channel's power
# less these.

power: build
	timeout 10m signoff sim signoff/wenra.toml power --corner $(CORNERS) -j 2 --out build/power
