SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
BENCH ?= sparam

.PHONY: all tables signoff test pytest sim clean

all: signoff

tables:
	$(PYTHON) sizing/gmid.py --out build/sizing

# every configuration, whole, then the results table
signoff: tables
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	  cat build/signoff/$$(basename $$config .toml)/spec/table.md; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest signoff

# one bench at one corner while designing
sim:
	signoff sim signoff/lomtide.toml $(BENCH) --corner $(CORNER) --samples 0

clean:
	rm -rf build
