# ==============================================================================
# Makefile: build, simulate, centre and sign off frafuse
# ==============================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CORNERS := tt ss ff sf fs
CORNER  ?= tt
PATTERN ?= 0
START   ?= 0.5 0.55 0.2857 0.5556

SEQUENCER_PORTS := clk rst_n margin0 margin1 mirror_en precharge park latch_en ref_sel ref_sel_low ref_sel_high \
                   row0 row1 row2 row3 strobe load0 load1 load2 load3 ready vvdd vss

.PHONY: all sequencer decks sizes layout pictures wake column model flow datasheet crossings center test clean

ifneq ($(filter wake column model,$(MAKECMDGOALS)),)
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error CORNER=$(CORNER) is not a corner of frafuse; use one of: $(CORNERS))
endif
endif

all: sequencer decks sizes layout

# ------------------------------------------------------------------------------
# Sequencer: synthesis to kit cells and its transistor netlist
# ------------------------------------------------------------------------------

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.json: rtl/sequencer.sv flow/synth.tcl
	TMPDIR=/tmp yosys -q -c flow/synth.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer.json frafuse/netlist_writer.py
	$(PYTHON) -m frafuse.netlist_writer $< $@ --ports "$(SEQUENCER_PORTS)"

# ------------------------------------------------------------------------------
# Generated decks and sizes, rebuilt for comparison with the committed ones
# ------------------------------------------------------------------------------

decks: build/bench/wake.sp build/bench/wake_pd_pulse.sp build/bench/wake_power_up.sp build/bench/wake_states.sp \
       build/bench/wake_phase.sp build/bench/wake_open.sp build/bench/wake_margin.sp

build/bench/wake.sp: bench/wake_deck.py
	mkdir -p build/bench
	$(PYTHON) bench/wake_deck.py read $@

build/bench/wake_%.sp: bench/wake_deck.py build/sequencer/sequencer.spice
	mkdir -p build/bench
	$(PYTHON) bench/wake_deck.py $* $@ --sequencer build/sequencer/sequencer.spice

sizes: build/center/sizes.spice

build/center/sizes.spice: netlist/sizes_record.json frafuse/center.py frafuse/polytope.py
	$(PYTHON) -m frafuse.center rebuild $< $@

# ------------------------------------------------------------------------------
# Layout of the analog leaf blocks
# ------------------------------------------------------------------------------

layout: build/layout/sense_column.gds build/layout/mirror_bias.gds build/layout/pd_header.gds

build/layout/sense_column.gds build/layout/sense_latch.gds build/layout/mirror_bias.gds build/layout/pd_header.gds \
		build/layout/pd_header_strap.txt &: $(wildcard layout/*.py) \
		netlist/sizes.spice netlist/sense_column.spice netlist/sense_latch.spice netlist/leg_source.spice \
		netlist/fuse_cell.spice netlist/ref_leg.spice netlist/mirror_bias.spice netlist/pd_header.spice
	@test -n "$(KLAYOUT_PYTHON)" || { echo "KLAYOUT_PYTHON is not set: the layout needs a Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/draw.py netlist/sizes.spice build/layout

# Pictures of both cells for the docs, committed; made by layout/picture.py
pictures: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/sense_latch.gds doc/sense_latch.png
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/sense_column.gds doc/sense_column.png
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/mirror_bias.gds doc/mirror_bias.png
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/pd_header.gds doc/pd_header.png

# ------------------------------------------------------------------------------
# Benches while designing
# ------------------------------------------------------------------------------

wake: all
	signoff sim signoff/frafuse.toml wake --corner $(CORNER) --at pattern=$(PATTERN) --out build/sim/wake-$(CORNER)-$(PATTERN)

column: all
	signoff sim signoff/frafuse.toml column --corner $(CORNER) --out build/sim/column-$(CORNER)

# Block simulations at the corner, then the model against the transistor column
model: all
	signoff sim signoff/frafuse.toml model --corner $(CORNER) --out build/sim/model-$(CORNER)

# ------------------------------------------------------------------------------
# Stock OpenROAD flow of the sequencer, in build/flow
# ------------------------------------------------------------------------------

flow:
	flow/stock_flow.sh build/flow

# ------------------------------------------------------------------------------
# Datasheet from the sign-off runs of make test, with its figures
# ------------------------------------------------------------------------------

DATASHEET ?= doc/datasheet.md
FIGURES   ?= doc

datasheet:
	mkdir -p $(dir $(DATASHEET)) $(FIGURES)
	$(PYTHON) -m frafuse.datasheet --run build/signoff/frafuse --column build/signoff/sense_column \
		--latch build/signoff/sense_latch --out $(DATASHEET) --figures $(FIGURES)

# Header, column_dc and column at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON) -m frafuse.crossings

# Tens of minutes, outside CI: writes the record and netlist/sizes.spice
center:
	$(PYTHON) -m frafuse.center search --start $(START)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := $(filter-out signoff/frafuse.toml,$(CONFIGURATIONS))

# Every configuration runs, and any that fails fails the target. The short
# leaf configurations run one after another on two cores beside frafuse's,
# whose tail leaves cores idle; their output follows frafuse's.
test: all
	$(PYTHON) -m pytest -q tests
	mkdir -p build
	( status=0; for configuration in $(LEAVES); do signoff run $$configuration -j 2 || status=1; done; \
	  exit $$status ) > build/leaves.log 2>&1 & leaves=$$!; \
	status=0; signoff run signoff/frafuse.toml || status=1; \
	wait $$leaves || status=1; cat build/leaves.log; exit $$status

clean:
	rm -rf build
