# ==============================================================================
# Makefile  komet-lna tests, sign-off and benches
# ==============================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/komet_lna.toml
BENCH   ?= tran
CORNER  ?= tt

.PHONY: all setup test signoff sim typical noise clean

all: test signoff

# ------------------------------------------------------------------------------
# Set-up and tests
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# one bench at one corner, e.g. make sim BENCH=rf CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Generated data
# ------------------------------------------------------------------------------
# Stored typical gain shape and G* of the trim, from the tt schematic run.
typical:
	$(PYTHON) -m komet_lna.typical


# .noise contributions of the macro at tt, 25 C, 1.80 V and code 5
noise:
	$(PYTHON) tools/noise_breakdown.py

clean:
	rm -rf build
