PYTHON ?= python3
# the layout script needs an interpreter with the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/demwake.toml

.PHONY: all test signoff check convert switches crossings layout extracted model seq flow sweep leakage noise-split bench-cpu plots clean

all: rtl

include rtl/Makefile.inc

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl extracted
	signoff run $(CONFIG)
	signoff run signoff/ota1.toml

check: test signoff

# main job at the typical corner: the bitstream mean against the +0.5 FS input
convert: rtl
	signoff sim $(CONFIG) convert --corner tt

# switch resistance times capacitance at the slow corner and at the fast, hot, low-supply crossing
switches:
	signoff sim $(CONFIG) switches --corner ss_cold
	signoff sim $(CONFIG) switches --corner ff_hot --at vdd=1.08

# OTA1 drawn from the kit's PCells into build/layout/ota1.gds
layout:
	$(LAYOUT_PYTHON) layout/ota1.py

# OTA1 extracted by Magic through signoff, with its parallel fingers merged for simulation
extracted: layout
	signoff extract layout/extract.toml ota1
	$(PYTHON) tools/merge_fingers.py build/extracted/ota1.spice build/extracted/ota1_merged.spice

# each block's shortest bench once at the corners of bench/crossings.toml, outside CI
CROSSINGS := bench/crossings.toml
CROSSING_BENCHES := ota1_dc stability settling comp comp_offset switches resonator wake loop

crossings: rtl
	@mkdir -p build/crossings
	echo "row,where,value,unit,netlist" > build/crossings/values.csv
	for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CROSSINGS) $$bench --samples 0 | tee build/crossings/$$bench.txt; \
		tail -n +2 build/signoff/crossings.sim.$$bench/spec/values.csv >> build/crossings/values.csv || exit 1; \
	done

# the model at the typical corner, its parameters fitted from that corner's block simulations
model: rtl extracted
	signoff sim $(CONFIG) model --corner tt

# the sequencer's self-checking bench and reset test in Icarus
seq:
	$(PYTHON) tools/seq_bench.py
	$(PYTHON) tools/seq_reset.py

# the sequencer through the kit's stock OpenROAD flow, timed at its slow and fast corners
flow:
	$(PYTHON) flow/run.py

# the model's SNDR against input level at tt, outside CI, into doc/sweep.csv with its date
sweep: rtl extracted
	$(PYTHON) model/run.py sweep --output doc/sweep.csv

# each device's share of the power-down current at ff_hot, from a transient of the powerdown bench, outside CI
leakage: rtl extracted
	signoff sim $(CONFIG) powerdown --corner ff_hot --samples 0 --out build/leakage/run
	$(PYTHON) tools/leakage.py build/leakage/run/spec/powerdown/ff_hot build/leakage/split | tee build/leakage/table.md

# CPU of one run of each bench at each corner, each bench alone, outside CI
BENCH_JOBS ?= 4

bench-cpu: rtl extracted
	$(PYTHON) tools/bench_cpu.py $(CONFIG) --jobs $(BENCH_JOBS) --out build/bench-cpu/demwake
	$(PYTHON) tools/bench_cpu.py signoff/ota1.toml --jobs $(BENCH_JOBS) --out build/bench-cpu/ota1

# OTA1's in-band sampled noise by device group at tt and ff_hot, from the model bench's .noise on OTA1's
# schematic, with the extracted OTA1's total beside it, outside CI
NOISE_SPLIT_CORNERS := tt ff_hot

noise-split: extracted
	@mkdir -p build/noise-split
	set -o pipefail; for corner in $(NOISE_SPLIT_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 --schematic --out build/noise-split/$$corner || exit 1; \
		$(PYTHON) tools/noise_split.py build/noise-split/$$corner/spec/model/$$corner build/noise-split/split/$$corner \
			| tee build/noise-split/$$corner.md || exit 1; \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/noise-split/$$corner-extracted || exit 1; \
		$(PYTHON) tools/noise_split.py build/noise-split/$$corner-extracted/spec/model/$$corner \
			build/noise-split/split/$$corner-extracted | tee build/noise-split/$$corner-extracted.md || exit 1; \
	done

# the datasheet's plots, outside CI, from the signoff sim runs that tools/plots.py names or, with
# PLOT_RUN=build/signoff/demwake, from a whole signoff run
plots:
	$(PYTHON) tools/plots.py $(if $(PLOT_RUN),--run $(PLOT_RUN))

clean:
	rm -rf build
