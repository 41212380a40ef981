# ============================================================================
# Makefile  build, extract and sign off the ipc12t library
# ============================================================================

PYTHON  ?= python3.11
VENV    := .venv
PY      := $(VENV)/bin/python
CELLS   := tap fill inv_1 inv_4 buf_2 tie c2_1 c2_2 mutex_1
KIT     := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__nand2_1
CONFIG  := signoff/ipc.toml
THREADS ?= 2
TUNE_JOBS ?= 6

# A recipe line run under $(call timed,LABEL,COMMAND) prints its wall time
# for the CI log, and keeps the command's exit status.
timed = start=$$(date +%s); $(2); status=$$?; echo "==== $(1) took $$(( $$(date +%s) - start )) s"; exit $$status

# Checks of the range corners, kept in a variable because a comma inside
# $(call ...) would split the command
SIZES_CHECKS := drc,lvs,lef

.PHONY: all test venv cells extract lib block signoff sizes dfm views tune bench-char bench-block clean

all: signoff

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

cells: venv
	$(PY) -m ipctune cells $(CELLS)
	$(PY) -m ipctune.implants $(CELLS:%=build/gds/%.gds)
	$(PY) -m ipctune tech --out build

extract: cells
	$(call timed,extract,signoff extract $(CONFIG) $(CELLS) $(KIT))

lib: extract
	$(call timed,characterisation,$(PY) -m ipctune lib $(CELLS))
	$(PY) -m ipctune verilog $(CELLS)

# pipe4_arb2 placed and routed on the library, streamed and checked
block: cells
	$(call timed,block,$(PY) -m ipctune.block.flow --threads $(THREADS))

signoff: lib block
	$(call timed,signoff run ipc,signoff run $(CONFIG))

# Every corner of the width ranges, drawn under its own name
sizes: venv
	$(PY) -m ipctune sizes
	$(PY) -m ipctune.frame build/sizes/gds/*.gds
	$(PY) -m ipctune.implants build/sizes/gds/*.gds
	$(call timed,signoff run sizes,signoff run signoff/sizes.toml --only $(SIZES_CHECKS))

# Yield rule table and double cuts on every cell and range corner, judged
# against the dfm: rows of signoff/pending
dfm: cells
	rm -rf build/sizes/gds
	$(PY) -m ipctune sizes
	$(PY) -m ipctune.dfm $(CELLS:%=build/gds/%.gds) build/sizes/gds/*.gds

test: venv
	$(call timed,pytest,$(PY) -m pytest -q)
	$(MAKE) all

# ----------------------------------------------------------------------------
# Hand targets, never run by make, make test or CI
# ----------------------------------------------------------------------------

views: lib
	mkdir -p lib verilog
	cp build/lef/*.lef lef/
	cp build/tech/ipc12t.tracks tech/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Search and width sweep of every tunable cell; writes tune/report.md and
# tune/chosen.csv, and the chosen widths into cells/. Run make views after it.
tune: venv
	$(PY) -m ipctune.tune --apply --jobs $(TUNE_JOBS)

bench-char: extract
	$(PY) -m ipctune bench-char inv_1 inv_4 buf_2 c2_1 c2_2 mutex_1

bench-block: cells
	$(PY) -m ipctune.block.flow --threads $(THREADS)

clean:
	rm -rf build
