SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/jiskin.toml
CORNERS := tt
CELLS := sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__clkbuf_4
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBS := $(foreach corner,$(CORNERS),build/lib/$(corner)/jiskin_$(corner).lib)
# Keep the two stages apart, so that a change to the wire code does not characterise afresh
WIRE_DECKS := decks/mna_tran.sp decks/segment_ac.sp decks/bench.sp $(wildcard decks/driver_*.sp)
CHAR_SOURCES := jiskin/cli.py jiskin/kit.py $(addprefix jiskin/common/,corners.py ngspice.py deck.py bounds.py pool.py) \
	$(filter-out $(WIRE_DECKS),$(wildcard jiskin/char/*.py decks/*.sp))
RL_SOURCES := jiskin/cli.py jiskin/kit.py jiskin/plots.py jiskin/common/corners.py jiskin/common/pool.py \
	$(addprefix jiskin/wire/,stack.py xsection.py gmd.py filament.py edges.py hand.py rl.py)

FIT_SOURCES := $(RL_SOURCES) jiskin/model/piecewise.py jiskin/model/fit.py jiskin/pending.py
LADDER_SOURCES := $(FIT_SOURCES) $(addprefix jiskin/common/,deck.py ngspice.py measure.py table.py) \
	$(addprefix jiskin/ladder/,foster.py line.py segment.py stage.py) jiskin/sim/mna.py decks/mna_tran.sp

SOLVER_SOURCES := $(LADDER_SOURCES) jiskin/ladder/solver.py
DRIVER_SOURCES := $(LADDER_SOURCES) $(CHAR_SOURCES) $(addprefix jiskin/driver/,model.py thevenin.py playback.py) \
	$(wildcard decks/driver_*.sp)
BENCH_SOURCES := $(DRIVER_SOURCES) jiskin/plots.py \
	$(addprefix jiskin/bench/,point.py shift.py stage.py files.py spef.py sdf.py verilog.py opensta.py) \
	decks/bench.sp sta/path.tcl
STA_SOURCES := $(BENCH_SOURCES) jiskin/sta/stage.py

RL_CORNERS := tt ss ff
RL_REPORTS := $(RL_CORNERS:%=build/report/rl_%.txt)
FIT_REPORTS := $(RL_CORNERS:%=build/report/fit_%.txt)
LADDER_REPORTS := $(RL_CORNERS:%=build/report/ladder_%.txt)
DRIVER_REPORTS := $(RL_CORNERS:%=build/report/driver_%.txt)
BENCH_REPORTS := $(RL_CORNERS:%=build/report/bench_%.txt)
SHIFT_REPORTS := $(RL_CORNERS:%=build/report/shift_%.txt)
STA_REPORTS := $(RL_CORNERS:%=build/report/sta_%.txt)

.PHONY: all venv netlists lib stack rl fit ladder solver driver bench sta test signoff pending clean

all: lib stack rl fit ladder solver driver bench sta

venv: $(BIN)/jiskin

$(BIN)/jiskin: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

netlists: $(NETLISTS)

$(NETLISTS) &: $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)

lib: $(LIBS)

# A pattern rule takes only one stem, so each corner gets its own rule
define corner_rule
build/lib/$(1)/jiskin_$(1).lib: $(BIN)/jiskin $(NETLISTS) $(CHAR_SOURCES)
	$(BIN)/jiskin char --corner $(1) --cells $(CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rule,$(corner))))

stack: build/stack/sky130A.json

build/stack/sky130A.json: $(BIN)/jiskin $(RL_SOURCES)
	$(BIN)/jiskin stack

# Every case at every corner, with the halving check on every case
rl: $(RL_REPORTS)

$(RL_REPORTS) &: $(BIN)/jiskin $(RL_SOURCES)
	$(BIN)/jiskin rl --corner $(RL_CORNERS) --mesh all

# The piecewise model of every case at every corner, fitted to the solver's CSV files
fit: $(FIT_REPORTS)

$(FIT_REPORTS) &: $(RL_REPORTS) $(FIT_SOURCES)
	$(BIN)/jiskin fit --corner $(RL_CORNERS)

# The Foster ladder of every written model, with the line points of each corner in ngspice
ladder: $(LADDER_REPORTS)

$(LADDER_REPORTS) &: $(FIT_REPORTS) $(LADDER_SOURCES)
	$(BIN)/jiskin ladder --corner $(RL_CORNERS)

# The fixed linear decks on the written m5w4 ladder at tt, in ngspice and in the own solver
solver: build/report/solver.txt

build/report/solver.txt: $(LADDER_REPORTS) $(SOLVER_SOURCES)
	$(BIN)/jiskin solver

# The table and Thevenin models of each driver at every corner, played back against the transistors
driver: $(DRIVER_REPORTS)

$(DRIVER_REPORTS) &: $(NETLISTS) $(DRIVER_SOURCES)
	$(BIN)/jiskin driver --corner $(RL_CORNERS)

# Each driver into each written ladder at 1 to 5 mm, and the three shift study points, at every corner
bench: $(BENCH_REPORTS) $(SHIFT_REPORTS)

$(BENCH_REPORTS) &: $(LADDER_REPORTS) $(DRIVER_REPORTS) $(BENCH_SOURCES)
	$(BIN)/jiskin bench --corner $(RL_CORNERS)

$(SHIFT_REPORTS) &: $(LADDER_REPORTS) $(BENCH_SOURCES)
	$(BIN)/jiskin shift --corner $(RL_CORNERS)

# OpenSTA on every bench point's files: timed against ngspice where the corner has its own Liberty, with the
# RC timing's error as a histogram per length, and read and annotated only elsewhere
sta: $(STA_REPORTS)

$(STA_REPORTS) &: $(BENCH_REPORTS) $(LIBS) $(STA_SOURCES) $(CONFIG)
	$(BIN)/jiskin sta --corner $(RL_CORNERS)

# Characterise afresh, then sign off once. signoff exits 0 on PASS and OPEN only.
test: venv netlists
	$(BIN)/pytest -q
	rm -f $(LIBS)
	$(MAKE) lib
	$(MAKE) signoff
	$(MAKE) pending

signoff:
	signoff run $(CONFIG) | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending: venv
	$(BIN)/jiskin pending

clean:
	rm -rf build
