# Build every layout and netlist into build/, check them, then sign off each configuration.
PYTHON ?= python3
LAYOUTS := nabias_ncore nabias_pmirror nabias_m14 nabias_m15 nabias_startup nabias_m18
MATCHED := nabias_ncore nabias_pmirror
CELLS := $(LAYOUTS) nabias
CASES := $(foreach name,arrays rings mirrors pairs stacks matched capacitors,tests/cases/$(name).toml)
CONFIGS := signoff/nabias.toml signoff/primitives.toml

.PHONY: all build check signoff test size clean

all: build check signoff

build:
	$(PYTHON) -m inulay.cases --check
	$(PYTHON) -m inulay.build --out build $(CELLS) --cases $(CASES)

check: build
	@for cell in $(MATCHED) $$($(PYTHON) -m inulay.cases --matched); do \
		$(PYTHON) -m inulay.checks.centroid build/gds/$$cell.gds build/match/$$cell.json || exit 1; \
	done
	@for cell in $(LAYOUTS) $$($(PYTHON) -m inulay.cases --ringed); do \
		$(PYTHON) -m inulay.checks.guard_ring build/gds/$$cell.gds build/match/$$cell.json || exit 1; \
	done
	@for cell in $(CELLS) $$($(PYTHON) -m inulay.cases --names); do \
		$(PYTHON) -m inulay.checks.latchup build/gds/$$cell.gds $$cell || exit 1; \
	done

signoff: build
	@for config in $(CONFIGS); do \
		report=build/$$(basename $$config .toml).signoff.txt; \
		signoff run $$config | tee $$report; \
		tail -n 1 $$report | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

# The sizing study runs outside CI and rewrites inulay/bias/sizing.toml.
size:
	$(PYTHON) -m inulay.bias.size --runs build/size --write

clean:
	rm -rf build
