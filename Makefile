# Kildo build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff lock clean

# load step at tt, regulator and baseline
sim:
	signoff sim signoff/kildo.toml loadstep --corner tt --samples 0
	@grep -E '^[a-z0-9_]+_(mv|pct|ua) = ' build/signoff/kildo.sim.loadstep/spec/loadstep/tt/run.log

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	tclsh tests/run_tests.tcl

# each configuration whole; OPEN passes only because everything open is listed
signoff: | build
	@set -e; for config in $(CONFIGS); do \
	  status=; \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 || status=$$?; \
	  tail -n 60 build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict"; exit 1 ;; \
	  esac; \
	  if [ -n "$$status" ]; then echo "$$config: exit $$status"; exit 1; fi; \
	done

build:
	mkdir -p build

lock:
	signoff lock

clean:
	rm -rf build
