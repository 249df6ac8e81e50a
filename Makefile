# ------------------------------------------------------------------------------
# Makefile  ·  furl-null builds, runs and tests
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/furl.toml
COSIM   := build/cosim/furl_search.vvp
DRAWN   := furl_capbank furl_tuning furl_rxamp
GDS     := $(DRAWN:%=build/gds/%.gds)
CORNERS := tt slow_hot slow_cold fast_cold
CROSSINGS := signoff/crossings/furl_crossings.toml

.PHONY: all cosim layout layout-plots search signoff flow test slice search-step cpu-times operating-points crossings settling dac-step detector-curve rejection-checks plots clean

all: cosim layout

# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

cosim: $(COSIM)

$(COSIM): rtl/furl_search.sv rtl/furl_search_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh $@

# drawn core, by the kit's PCells in KLayout's Python
layout: $(GDS)

build/gds/%.gds: layout/%.py
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) $<

# small PNG views of the drawn blocks for the datasheet, from the GDS
layout-plots: $(GDS)
	$(PYTHON_EXE) scripts/layout_plot.py

# ------------------------------------------------------------------------------
# Main job and sign-off
# ------------------------------------------------------------------------------

search: $(COSIM) $(GDS)
	signoff sim $(CONFIG) search --corner tt --out build/search -j 1

signoff: $(COSIM) $(GDS)
	signoff run $(CONFIG)

# stock OpenROAD flow of the search logic, work in build/flow
flow:
	$(PYTHON) scripts/flow.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# pytest, then the drawn core's wiring resistance against its budget
test: $(COSIM) $(GDS)
	$(PYTHON) -m pytest -q tests
	$(PYTHON_EXE) scripts/wire_resistance.py build/gds

# ------------------------------------------------------------------------------
# Design runs outside CI, results recorded in doc/
# ------------------------------------------------------------------------------

slice: $(COSIM) $(GDS)
	signoff sim $(CONFIG) slice --corner tt --out build/slice -j 1

# the search bench's step against half of it, side by side
search-step: $(COSIM) $(GDS)
	signoff sim $(CONFIG) search --corner tt --out build/search -j 1 & \
	signoff sim $(CONFIG) search_fine --corner tt --out build/search_fine -j 1; \
	status=$$?; wait $$! || status=1; exit $$status

# CPU time of each bench at typical, one at a time, into build/cpu_times.md
cpu-times: $(COSIM) $(GDS)
	bash scripts/cpu_times.sh

operating-points: $(GDS)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) operating --corner $$corner --out build/operating_$$corner -j 1 || exit 1; \
	done
	$(PYTHON) scripts/operating_report.py

# each block's shortest bench at the crossings; a missed row is reported, a crash stops
crossings: $(GDS)
	for case in fast_hot_low slow_bcs fast_wcs; do \
	  for bench in capbank null tuning servo match hold comparator; do \
	    signoff sim $(CROSSINGS) $$bench --corner $$case --out build/crossings/$$bench-$$case -j 1 >/dev/null; \
	    test -s build/crossings/$$bench-$$case/spec/values.csv || exit 1; \
	  done; \
	done
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) hold --corner $$corner --out build/crossings/hold-$$corner -j 1 >/dev/null; \
	  test -s build/crossings/hold-$$corner/spec/values.csv || exit 1; \
	done
	$(PYTHON) scripts/crossings_report.py

# DAC settling after a code step into the tuning gates, at the four corners
dac-step: $(GDS)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) dac_step --corner $$corner --out build/dac_step_$$corner -j 1 || exit 1; \
	done

# preamplifier settling at the strobe, at the four corners
settling: $(GDS)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) settling --corner $$corner --out build/settling_$$corner -j 1 || exit 1; \
	done

detector-curve: $(GDS)
	signoff sim $(CONFIG) detector_curve --corner tt --out build/detector_curve -j 1

# the rejection rows with no settle against the full one at the four corners, and 2.5 ps against 5 ps
rejection-checks: $(GDS)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) rejection_unsettled --corner $$corner --out build/rejection_unsettled_$$corner -j 1 || exit 1; \
	done
	signoff sim $(CONFIG) rejection_fine --corner tt --out build/rejection_fine -j 1

# datasheet curves from the main sign-off run (make signoff) and a null sweep at three corners
plots: $(GDS)
	test -d build/signoff/furl/spec || { echo "error: run make signoff first" >&2; exit 1; }
	for corner in tt slow_hot fast_cold; do \
	  signoff sim $(CONFIG) null_sweep --corner $$corner --out build/null_sweep_$$corner -j 1 || exit 1; \
	done
	$(PYTHON) scripts/datasheet_plots.py build/signoff/furl \
	  --null tt=build/null_sweep_tt slow_hot=build/null_sweep_slow_hot fast_cold=build/null_sweep_fast_cold

clean:
	rm -rf build
