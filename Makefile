LIBRARIES = betherm_typ_1p20V_m40C,betherm_typ_1p20V_25C,betherm_typ_1p20V_125C
PREDICTED = betherm_typ_1p20V_60C
FULL_LIBRARIES = betherm_typ_1p20V_m40C,betherm_typ_1p20V_25C,betherm_typ_1p20V_125C,betherm_typ_1p50V_25C,betherm_slow_1p08V_125C,betherm_slow_1p08V_m40C,betherm_slow_1p08V_25C,betherm_slow_1p35V_125C,betherm_slow_1p35V_m40C,betherm_fast_1p32V_m40C,betherm_fast_1p65V_m40C
# The grid rule's libraries, the full build's before the slow 1.08 V 25 C anchor joined it
GRID_LIBRARIES = betherm_typ_1p20V_m40C,betherm_typ_1p20V_25C,betherm_typ_1p20V_125C,betherm_typ_1p50V_25C,betherm_slow_1p08V_125C,betherm_slow_1p08V_m40C,betherm_slow_1p35V_125C,betherm_slow_1p35V_m40C,betherm_fast_1p32V_m40C,betherm_fast_1p65V_m40C
FULL_PREDICTED = betherm_typ_1p20V_m20C,betherm_typ_1p20V_60C,betherm_typ_1p20V_105C,betherm_typ_1p20V_m55C,betherm_typ_1p20V_150C,betherm_slow_1p08V_m20C,betherm_slow_1p08V_60C,betherm_slow_1p08V_105C
FULL_CELLS = sg13g2_inv_1,sg13g2_nand2_1,sg13g2_nor3_2,sg13g2_a21oi_1,sg13g2_mux2_1,sg13g2_xor2_1,sg13g2_buf_8,sg13g2_dfrbp_1
JOBS ?= $(shell nproc)

.PHONY: all libraries devices predicted benches grid grid-check constraint-grid constraint-grid-check check test full tiv

all: libraries devices predicted

libraries:
	bin/betherm characterise -libraries $(LIBRARIES) -jobs $(JOBS)
	bin/betherm liberty -libraries $(LIBRARIES)

devices:
	bin/betherm devices -jobs $(JOBS)
	bin/betherm hbt -jobs $(JOBS)
	bin/betherm fit

# Libraries at temperatures with no cell run, from the anchors and the device fits
predicted: libraries devices
	bin/betherm predict -libraries $(PREDICTED) -jobs $(JOBS)
	bin/betherm liberty -libraries $(PREDICTED)

# Committed playback benches
benches:
	bin/betherm bench

# Frozen index check over the full build
grid-check:
	bin/betherm grid -check $(GRID_LIBRARIES) -cells $(FULL_CELLS) -jobs $(JOBS)

# Committed load index, refined from the frozen one over the full build
grid:
	bin/betherm grid -refine $(GRID_LIBRARIES) -cells $(FULL_CELLS) -start frozen -jobs $(JOBS)

# Committed index of each constraint table, refined over the full build
constraint-grid:
	bin/betherm constraint-grid -refine $(GRID_LIBRARIES) -start frozen -jobs $(JOBS)

# Frozen constraint index checked over the full build
constraint-grid-check:
	bin/betherm constraint-grid -check $(GRID_LIBRARIES) -jobs $(JOBS)

check:
	tclsh tests/all.tcl

test: all
	tests/signoff_and_suites

# Inversion supply of every arc at typ, slow and fast, reported in results/tiv.md
tiv:
	bin/betherm tiv -jobs $(JOBS)
	bin/betherm tiv-report -input build/tiv/tiv.csv -output results/tiv.md -svg results/tiv.svg

# Every built cell at every corner and the predicted libraries, judged by
# signoff/betherm-full.toml and reported in results/corners.md whatever the verdict, every figure
# of the predicted libraries but delay and slew held against direct runs and reported in
# results/prediction.md, and the inversion supply of every arc
full: tiv devices
	bin/betherm characterise -libraries $(FULL_LIBRARIES) -cells $(FULL_CELLS) -jobs $(JOBS)
	bin/betherm liberty -libraries $(FULL_LIBRARIES) -cells $(FULL_CELLS)
	bin/betherm predict -libraries $(FULL_PREDICTED) -cells $(FULL_CELLS) -jobs $(JOBS)
	bin/betherm liberty -libraries $(FULL_PREDICTED) -cells $(FULL_CELLS)
	signoff run signoff/betherm-full.toml; verdict=$$?; \
	bin/betherm corners -libraries $(FULL_LIBRARIES) -cells $(FULL_CELLS) -output results/corners.md || verdict=1; \
	bin/betherm reference -libraries $(FULL_PREDICTED) -cells $(FULL_CELLS) -jobs $(JOBS) \
	  -report results/prediction.md -signoff betherm-full || verdict=1; \
	exit $$verdict
