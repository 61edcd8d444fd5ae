# agbench flows. `make` = the main job on uwb_lna; `make test` = the test suite (what CI runs).
SHARED  ?= ../shared
AGBENCH := tclsh bin/agbench
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# the Python of flow/*.py and the kit's run_drc.py/run_lvs.py: build/venv, made by `make venv` from VENV_PYTHON
VENV_PYTHON ?= python3
export PYTHON_EXE := $(CURDIR)/build/venv/bin/python

.PHONY: all venv hand typical tile corners mc signoff views datasheet test check-tools refs bench clean
# the main job: hand analysis, Monte Carlo, layout area, all 15 PVT points (every row judged: the spread and area rows
# from the mc and tile results before them), sign-off of both blocks, views, datasheet
all: check-tools hand mc tile corners signoff views datasheet

check-tools: venv
	@sh flow/check_tools.sh

# build/venv with the exact pins of flow/requirements.txt (wheels only); made once, kept while its stamp holds the
# pins' checksum and it imports them; remade when the pins change
venv:
	@sum=$$(md5sum <flow/requirements.txt | cut -d' ' -f1); \
	if [ "$$(cat build/venv/agbench.stamp 2>/dev/null)" = "$$sum" ] && build/venv/bin/python -c 'import klayout.db, numpy' 2>/dev/null; then exit 0; fi; \
	echo "venv: making build/venv from flow/requirements.txt with $(VENV_PYTHON)"; \
	rm -rf build/venv; mkdir -p build; \
	$(VENV_PYTHON) -m venv build/venv || { echo "venv: FAILED: $(VENV_PYTHON) -m venv build/venv (Debian: apt-get install python3-venv)"; exit 1; }; \
	build/venv/bin/python -m pip install --disable-pip-version-check --no-input --only-binary=:all: -r flow/requirements.txt \
		|| { echo "venv: FAILED: pip install -r flow/requirements.txt into build/venv"; exit 1; }; \
	echo "$$sum" >build/venv/agbench.stamp

hand:
	$(AGBENCH) hand uwb_lna

# the typical-corner benches of the LNA, the bias block's op bench
typical:
	@for b in sp noise iip3 stab fbb; do $(AGBENCH) run $$b uwb_lna || exit 1; done
	$(AGBENCH) run op lna_bias

# a failing row is reported and kept for the datasheet; the make goes on, and `datasheet` exits 1 on any
# failing or missing row, so `make` still ends in failure when the block misses its spec
corners:
	-$(AGBENCH) corners uwb_lna -corners tt,ss,ff,sf,fs -temp -40,27,85
	-$(AGBENCH) corners lna_bias -corners tt,ss,ff,sf,fs -temp -40,27,85 -benches op

mc:
	$(AGBENCH) mc lna_bias -runs 40 -seed 11

# the layout and its area (the area row); DRC and LVS run in signoff
tile:
	-$(AGBENCH) tile uwb_lna -check 0

signoff:
	-$(AGBENCH) signoff lna_bias
	-$(AGBENCH) signoff uwb_lna

views:
	$(AGBENCH) views uwb_lna
	$(AGBENCH) run zbb uwb_lna

datasheet:
	$(AGBENCH) datasheet uwb_lna

test: check-tools
	tclsh tests/all.tcl

# speed: wall time of the full corner grid against the raw ngspice time of the same decks
bench:
	tclsh tests/benchmark.tcl

# the reference papers and their index, copied unedited by command (never retyped)
refs:
	mkdir -p docs/refs
	cp $(SHARED)/INDEX.md docs/refs/INDEX.md
	cp $(SHARED)/refs/*.txt docs/refs/
	cp $(SHARED)/brief.md docs/refs/brief.md

clean:
	rm -rf build
