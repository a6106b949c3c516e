# tarn-spin: build, tests, the typical-corner run and sign-off

PYTHON ?= python3
VENV := build/venv
RTL := $(wildcard rtl/*.sv)
CORNER ?= tt

.PHONY: all rtl setup test typical signoff pending clean release-phases skew field40

all: rtl setup

rtl: build/rtl/tarn_spin_logic

build/rtl/tarn_spin_logic: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

setup: $(VENV)/done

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

# longer design-review cases, run once and recorded in doc/runs
VARIANT := $(VENV)/bin/python benches/variant.py

release-phases: all
	for phase in 1 2 3 4; do \
	  iverilog -g2012 -P tarn_spin_logic.RELEASE_PHASE=$$phase -o build/rtl/tarn_spin_logic_release$$phase $(RTL) && \
	  $(VARIANT) loop build/variants/release$$phase --logic build/rtl/tarn_spin_logic_release$$phase || exit 1; \
	done

skew: all
	$(VARIANT) track build/variants/skew_none
	$(VARIANT) track build/variants/skew_chopper_late --skew chopper_late
	$(VARIANT) track build/variants/skew_hold_late --skew hold_late

field40: all
	$(VARIANT) track build/variants/field40 --set field=40m --seed 7

pending:
	cat signoff/pending

clean:
	rm -rf build
