# ----------------------------------------------------------------------------
# Makefile -- build, sizing, demo and check of kinrange
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
GMID    := build/gmid
TABLES  := $(GMID)/sg13_hv_nmos_tt_27C.pkl $(GMID)/sg13_hv_pmos_tt_27C.pkl
JOBS    ?= $(shell nproc)

.PHONY: all venv gmid size rtl layout plot datasheet demo test unit signoff crossed offset-terms clean

all: venv gmid rtl layout

# ============================================================================
# Python environment
# ============================================================================

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ============================================================================
# gm/ID tables and sizing
# ============================================================================

gmid: $(TABLES)

$(TABLES) &: gmid/sweep.py $(VENV)/.done
	$(PY) gmid/sweep.py --out $(GMID) --jobs $(JOBS)

size: $(TABLES)
	@for script in gmid/size_*.py; do echo "== $$script"; $(PY) $$script || exit 1; done

# ============================================================================
# Exponent controller
# ============================================================================

rtl: build/expctl.vvp

build/expctl.vvp: rtl/expctl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# ============================================================================
# Matched array
# ============================================================================

layout: build/gds/array.gds

build/gds/array.gds: layout/array.py $(VENV)/.done
	$(PY) layout/array.py --out $@

plot: doc/array_layout.png

doc/array_layout.png: layout/plot.py build/gds/array.gds
	$(PY) layout/plot.py build/gds/array.gds --out $@

# ============================================================================
# Checks
# ============================================================================

unit: venv
	$(PY) -m unittest discover -s tests -p 'test_*.py'

# signoff/pending is printed whatever the verdict, so every open item shows
signoff: all
	@status=0; signoff run signoff/kinrange.toml || status=$$?; \
	signoff run signoff/array.toml || status=$$?; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

test: unit signoff

# Block benches at crossed process and passive corners, outside CI
crossed: all
	signoff run sweeps/crossed.toml

# Systematic offset terms one by one, outside CI
offset-terms: all
	signoff run sweeps/offset_terms.toml

# Datasheet curves from a signoff run of signoff/kinrange.toml, named by RUN
SIGNOFF_RUN ?= build/signoff/kinrange
RUN         ?= the run in $(SIGNOFF_RUN)

datasheet: all
	$(PY) doc/plots.py $(SIGNOFF_RUN) --run "$(RUN)"
	$(PY) doc/corners.py $(SIGNOFF_RUN)/spec/values.csv --run "$(RUN)" > build/corners.rst

demo: all
	signoff sim sweeps/demo.toml demo --corner typ --out build/demo
	@cat build/demo/spec/demo/typ/post.log

clean:
	rm -rf build
