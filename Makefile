LIBRARIES = betherm_typ_1p20V_m40C,betherm_typ_1p20V_25C,betherm_typ_1p20V_125C
ANCHORS = $(LIBRARIES)
FULL_CELLS = sg13g2_inv_1,sg13g2_nand2_1,sg13g2_nor3_2,sg13g2_a21oi_1,sg13g2_mux2_1,sg13g2_xor2_1,sg13g2_buf_8,sg13g2_dfrbp_1
JOBS ?= $(shell nproc)

.PHONY: all libraries devices benches grid grid-check check test full

all: libraries devices

libraries:
	bin/betherm characterise -libraries $(LIBRARIES) -jobs $(JOBS)
	bin/betherm liberty -libraries $(LIBRARIES)

devices:
	bin/betherm devices -jobs $(JOBS)
	bin/betherm hbt -jobs $(JOBS)
	bin/betherm fit

# Committed playback benches
benches:
	bin/betherm bench

# Frozen index check
grid-check:
	bin/betherm grid -check $(ANCHORS) -jobs $(JOBS)

# Committed load index
grid:
	bin/betherm grid -refine $(ANCHORS) -jobs $(JOBS)

check:
	tclsh tests/all.tcl

test: all
	tests/signoff_and_suites

# Every built cell, judged by signoff/betherm-full.toml
full:
	bin/betherm characterise -libraries $(LIBRARIES) -cells $(FULL_CELLS) -jobs $(JOBS)
	bin/betherm liberty -libraries $(LIBRARIES) -cells $(FULL_CELLS)
	signoff run signoff/betherm-full.toml
