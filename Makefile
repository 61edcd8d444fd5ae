# agbench flows. `make` = the main job on uwb_lna; `make test` = the test suite (what CI runs).
SHARED  ?= ../shared
AGBENCH := tclsh bin/agbench
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all hand typical corners mc test check-tools refs bench clean
all: check-tools hand typical mc

check-tools:
	@sh flow/check_tools.sh

hand:
	$(AGBENCH) hand uwb_lna

# the typical-corner benches of the LNA, the bias block's op bench
typical:
	@for b in sp noise iip3 stab fbb; do $(AGBENCH) run $$b uwb_lna || exit 1; done
	$(AGBENCH) run op lna_bias

corners:
	$(AGBENCH) corners uwb_lna -corners tt,ss,ff,sf,fs -temp -40,27,85
	$(AGBENCH) corners lna_bias -corners tt,ss,ff,sf,fs -temp -40,27,85 -benches op

mc:
	$(AGBENCH) mc lna_bias -runs 40 -seed 11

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
