# Main job: the CI sample libraries at typ 1.20 V, -40, 25 and 125 C
LIBRARIES = betherm_typ_1p20V_m40C,betherm_typ_1p20V_25C,betherm_typ_1p20V_125C
ANCHORS = $(LIBRARIES)
JOBS ?= $(shell nproc)

.PHONY: all libraries grid check test clean

all: libraries

libraries:
	bin/betherm characterise -libraries $(LIBRARIES) -jobs $(JOBS)
	bin/betherm liberty -libraries $(LIBRARIES)

# Regenerates lib/betherm/grids.tcl; the result is committed
grid:
	bin/betherm grid -refine $(ANCHORS) -jobs $(JOBS)

check:
	tclsh tests/all.tcl

test: libraries
	tests/signoff_and_suites
