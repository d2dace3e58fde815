# Kildo build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSING_CONFIG := signoff/crossings/kildo_crossings.toml
CROSSING_CORNERS := x_ss_cold x_ff_hot_1v6 x_ss_hot_lowrc x_ff_cold_highrc
CROSSING_BENCHES := dc dropout iq stability startup booster enable short loadstep

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test unit layout plot plots profile signoff lock clean crossings

# load step at tt, regulator and baseline
sim:
	signoff sim signoff/kildo.toml loadstep --corner tt --samples 0
	@grep -E '^[a-z0-9_]+_(mv|pct|ua) = ' build/signoff/kildo.sim.loadstep/spec/loadstep/tt/run.log

test: unit layout signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	tclsh tests/run_tests.tcl
	tclsh tests/model_fit.tcl
	tclsh tests/stress_list.tcl

# control core from the kit's device generators
layout: build/gds/kildo_core.gds

build/gds/kildo_core.gds: $(wildcard layout/*.tcl) | build
	rm -rf build/layout $@
	mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/kildo_core.tcl > magic.log 2>&1 < /dev/null
	@if grep -q '^Error' build/layout/magic.log || [ ! -s build/layout/kildo_core.gds ]; then \
	  cat build/layout/magic.log; echo "layout: the Magic script failed"; exit 1; fi
	@grep '^drc kildo_core' build/layout/magic.log
	mv build/layout/kildo_core.gds $@

# the layout plot that the README shows, rendered by KLayout's Python module
PYTHON_EXE ?= python3
plot: build/gds/kildo_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/kildo_core_layout.png

# the datasheet's curves in doc/plots, on the extracted core, outside CI
plots: layout
	@command -v gnuplot > /dev/null || (apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox)
	tclsh plots/plots.tcl curves

# the chip's load profiles on the model fitted at tt and ss_hot, outside CI
profile: layout | build
	signoff sim signoff/kildo.toml model --corner tt,ss_hot --samples 0
	@status=0; tclsh model/profile.tcl tt ss_hot > build/profile.log 2>&1 || status=$$?; \
	  cat build/profile.log; exit $$status

# Each configuration runs whole and side by side, with twice the machine's
# cores. Signoff splits a run's cores among its faults, so with 8 cores the
# model fault's five corners run together at the end instead of two at a time.
# OPEN passes only because everything open is listed.
SIGNOFF_JOBS ?= $(shell echo $$((2 * $$(nproc))))

signoff: | build
	@set -e; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  rm -f build/signoff-$$name.status; \
	  echo "== signoff run -j $(SIGNOFF_JOBS) $$config, logged in build/signoff-$$name.log"; \
	  (signoff run -j $(SIGNOFF_JOBS) $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status) & \
	done; \
	wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  tail -n 60 build/signoff-$$name.log; \
	  status=$$(cat build/signoff-$$name.status 2>/dev/null || echo none); \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict"; exit 1 ;; \
	  esac; \
	  if [ "$$status" != 0 ]; then echo "$$config: exit $$status"; exit 1; fi; \
	done

# every short bench once at each crossing of the ranges, outside CI
crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)
	@cat $^ > build/crossings/all.log
	@grep -h '^row' $^ | sort

build/crossings/%.log: | build
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  echo "== signoff sim $(CROSSING_CONFIG) $* --corner $$corner"; \
	  signoff sim $(CROSSING_CONFIG) $* --corner $$corner --samples 0 2>&1 | sed "s/^row /row $$corner /"; \
	done > $@

build:
	mkdir -p build

lock:
	signoff lock

clean:
	rm -rf build
