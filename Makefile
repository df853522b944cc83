# Main job: the CI sample libraries at typ 1.20 V, -40, 25 and 125 C, and the device sweeps and fits
LIBRARIES = betherm_typ_1p20V_m40C,betherm_typ_1p20V_25C,betherm_typ_1p20V_125C
ANCHORS = $(LIBRARIES)
JOBS ?= $(shell nproc)

.PHONY: all libraries devices benches grid check test

all: libraries devices

libraries:
	bin/betherm characterise -libraries $(LIBRARIES) -jobs $(JOBS)
	bin/betherm liberty -libraries $(LIBRARIES)

devices:
	bin/betherm devices -jobs $(JOBS)
	bin/betherm hbt -jobs $(JOBS)
	bin/betherm fit

# Regenerates the playback benches in benches/ and signoff/devices.toml from the device templates; both are committed
benches:
	bin/betherm bench

# Regenerates lib/betherm/grids.tcl; the result is committed
grid:
	bin/betherm grid -refine $(ANCHORS) -jobs $(JOBS)

check:
	tclsh tests/all.tcl

test: all
	tests/signoff_and_suites
