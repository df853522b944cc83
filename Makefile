LIBRARIES = betherm_typ_1p20V_m40C,betherm_typ_1p20V_25C,betherm_typ_1p20V_125C
ANCHORS = $(LIBRARIES)
JOBS ?= $(shell nproc)

.PHONY: all libraries devices benches grid grid-check check test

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
