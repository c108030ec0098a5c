# ============================================================================
# Makefile              whastrip set-up, tests and sign-off
# ============================================================================

PYTHON ?= python3
CONFIG ?= signoff/whastrip.toml
BENCH  ?= pulse
CORNER ?= tt

.PHONY: setup test pytest signoff bench block pending clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

block:
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
