# tarn-spin: build, tests, the typical-corner run and sign-off

PYTHON ?= python3
VENV := build/venv
RTL := $(wildcard rtl/*.sv)
CORNER ?= tt

.PHONY: all rtl setup noise test typical signoff pending clean release-phases skew field40 field-after field-sweep

all: rtl setup noise

rtl: build/rtl/tarn_spin_logic

build/rtl/tarn_spin_logic: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

setup: $(VENV)/done

# the whole-circuit testbenches' input noise
noise: build/noise/noise.txt

build/noise/noise.txt: benches/noise.py $(VENV)/done
	$(VENV)/bin/python benches/noise.py $@

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: all
	$(VENV)/bin/python -m pytest -q

# the whole circuit at the typical corner
typical: all
	signoff sim signoff/tarn_spin.toml track --corner $(CORNER)
	signoff sim signoff/tarn_spin.toml loop --corner $(CORNER)

signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# longer design-review cases, run once through signoff sim and recorded in doc/runs
VARIANTS := signoff sim benches/variants/variants.toml

release-phases: all
	for phase in 1 2 3 4; do \
	  mkdir -p build/variants && \
	  iverilog -g2012 -P tarn_spin_logic.RELEASE_PHASE=$$phase -o build/variants/tarn_spin_logic $(RTL) && \
	  $(VARIANTS) release --corner tt --samples 0 --out build/variants/release$$phase || exit 1; \
	done

skew: all
	for group in none chopper_late hold_late; do \
	  $(VENV)/bin/python benches/variants/skew.py $$group build/variants/tarn_spin.spice && \
	  $(VARIANTS) skew --corner tt --samples 0 --out build/variants/skew_$$group || exit 1; \
	done

field40: all
	$(VARIANTS) field40 --corner tt --seed 7 --at field_level=0.04 --out build/variants/field40

field-after: all
	$(VARIANTS) field_after --corner tt --samples 0 --out build/variants/field_after

field-sweep: setup
	$(VENV)/bin/python -m model.field_sweep --seeds 200

pending:
	cat signoff/pending

clean:
	rm -rf build
