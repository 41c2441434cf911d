# ------------------------------------------------------------------------------
# Makefile: irvane rf8x8 views, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON_SYSTEM ?= /usr/bin/python3
VENV          := build/venv
PYTHON        := $(VENV)/bin/python
CELLS         := rf_stcell rf_rport rf_6tcell rf_wldrv rf_abuf rf_cgate rf_wdrv rf_olatch
CORNERS       := tt ss

# one thread for every ngspice and numpy process
export OMP_NUM_THREADS := 1

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY   := $(CORNERS:%=build/lib/rf8x8_%.lib)
VERILOG   := $(CELLS:%=build/verilog/%.v)
DECK      := build/drc/sky130A_full.lydrc
ABUT      := build/abut/rf_abut.gds build/abut/rf_abut6t.gds
SOURCES   := $(wildcard irvane/layout/*.py)
CHAR      := $(wildcard irvane/char/*.py)

.PHONY: all venv views timing fulldrc pytest signoff test update-views corners clean

all: views timing $(DECK)

# ------------------------------------------------------------------------------
# python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt constraints.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt -c constraints.txt
	touch $@

# ------------------------------------------------------------------------------
# layouts and abstracts
# ------------------------------------------------------------------------------

views: $(GDS) $(LEF) $(ABUT)

$(GDS) $(LEF) &: $(VENV)/.done $(SOURCES)
	$(PYTHON) -m irvane.layout.build $(CELLS)

# bits tiled with mirrored rows, for the full deck
build/abut/rf_abut.gds: $(GDS)
	$(PYTHON) -m irvane.layout.abut --gds-dir build/gds -o $@

build/abut/rf_abut6t.gds: $(GDS)
	$(PYTHON) -m irvane.layout.abut --gds-dir build/gds --storage rf_6tcell -o $@

# ------------------------------------------------------------------------------
# extraction, Liberty and Verilog
# ------------------------------------------------------------------------------

timing: $(LIBERTY) $(VERILOG)

$(EXTRACTED) &: $(GDS) $(CELLS:%=cells/%.spice) signoff/rf8x8.toml
	signoff extract signoff/rf8x8.toml $(CELLS)

# one ngspice process per cell and corner, two at a time
$(LIBERTY) &: $(EXTRACTED) $(CHAR) $(VENV)/.done
	$(PYTHON) -m irvane.char.run --workers 2 --runs build/char --out build/lib

# specify blocks come from the committed Liberty, so the models change only with it
build/verilog/%.v: lib/rf8x8_tt.lib lib/rf8x8_ss.lib irvane/char/models/%.v $(CHAR) $(VENV)/.done
	$(PYTHON) -m irvane.char.verilog --typ lib/rf8x8_tt.lib --max lib/rf8x8_ss.lib \
	    --models irvane/char/models --out build/verilog $*

# copy the rebuilt views over the committed ones, after a change that moves them
update-views: $(LEF) $(LIBERTY)
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	$(MAKE) --no-print-directory $(VERILOG)
	cp $(VERILOG) cells/

# the kit deck with its front-end rules switched on, a run-time copy only
$(DECK): $(VENV)/.done irvane/layout/fulldrc.py
	$(PYTHON) -m irvane.layout.fulldrc --deck $@ --write-deck

# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------

fulldrc: $(GDS) $(ABUT) $(DECK)
	$(PYTHON) -m irvane.layout.fulldrc --deck $(DECK) --report-dir build/drc $(GDS) $(ABUT)

pytest: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

signoff: $(GDS) $(LEF) $(LIBERTY) $(VERILOG)
	signoff run signoff/rf8x8.toml

# the benches at every corner outside CI, and their report; sign-off exits 1 on
# the misses that the report lists, and 2 when it cannot run at all
corners: $(EXTRACTED) $(VENV)/.done
	signoff run signoff/rf8x8_corners.toml --only spec; test $$? -le 1
	$(PYTHON) -m irvane.study.corners --config signoff/rf8x8_corners.toml \
	    --run build/signoff/rf8x8_corners --out doc/corners.rst

# each step prints its own run time
test: all
	@for step in pytest fulldrc signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || exit 1; \
	    echo "test: $$step took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build/gds build/lef build/raw build/abut build/drc build/signoff build/extracted \
	    build/char build/lib build/verilog
