PYTHON ?= python3
CONFIG := signoff/demwake.toml

.PHONY: all test signoff check convert switches clean

all: rtl

include rtl/Makefile.inc

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

# main job at the typical corner: the bitstream mean against the +0.5 FS input
convert: rtl
	signoff sim $(CONFIG) convert --corner tt

# switch resistance times capacitance at the slow corner and at the fast, hot, low-supply crossing
switches:
	signoff sim $(CONFIG) switches --corner ss_cold
	signoff sim $(CONFIG) switches --corner ff_hot --at vdd=1.08

clean:
	rm -rf build
