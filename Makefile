# tarn-spin: build, tests, the typical-corner run and sign-off

PYTHON ?= python3
VENV := build/venv
RTL := $(wildcard rtl/*.sv)
CORNER ?= tt
PDK_ROOT ?= /opt/pdk

.PHONY: all rtl setup noise gate-offset layout test typical signoff pending clean release-phases skew field40 field-after field-sweep crossings

all: rtl setup noise gate-offset layout

rtl: build/rtl/tarn_spin_logic

build/rtl/tarn_spin_logic: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

setup: $(VENV)/done

# the whole-circuit testbenches' input noise
noise: build/noise/noise.txt

build/noise/noise.txt: benches/noise.py $(VENV)/done
	$(VENV)/bin/python benches/noise.py $@

# the top level of the gate-offset testbench, with a source at a preamp gate
gate-offset: build/benches/tarn_spin_gate_offset.spice

build/benches/tarn_spin_gate_offset.spice: benches/gate_offset.py ip/tarn_spin.spice ip/comparator.spice $(VENV)/done
	$(VENV)/bin/python benches/gate_offset.py $@

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# the drawn ccia core, its GDS and its extracted netlist with the fingers merged
layout: build/layout/ccia_core.spice

build/layout/ccia_core.gds: layout/ccia_core.tcl
	rm -rf build/layout/cells && mkdir -p build/layout/cells
	cd build/layout/cells && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/ccia_core.tcl

build/layout/ccia_core.spice: build/layout/ccia_core.gds ip/ccia_core.spice layout/merge.py
	signoff extract signoff/ccia.toml -D merged= ccia_core
	$(PYTHON) layout/merge.py build/extracted/ccia_core.spice ip/ccia_core.spice $@

# the layout plot in doc/
doc/layout.png: build/layout/ccia_core.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@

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

# the blocks' shortest testbenches at the crossings of the ranges, each at its worst temperature
# and supply where the passives are set against the MOS corner
CROSSINGS := signoff sim benches/variants/crossings.toml
BLOCK_BENCHES := held stability startup edge offset decide

crossings: all
	$(CROSSINGS) $(BLOCK_BENCHES) --corner ss_cold --at vdd=1.98 --out build/crossings/ss_cold_1v98 -j 3
	$(CROSSINGS) $(BLOCK_BENCHES) --corner ff_hot --at vdd=1.62 --out build/crossings/ff_hot_1v62 -j 3
	$(CROSSINGS) startup edge --corner ss_passives_low --at temp=-40 --at vdd=1.62 \
	  --out build/crossings/ss_passives_low_cold -j 3
	$(CROSSINGS) held stability offset decide --corner ss_passives_low --at temp=125 --at vdd=1.62 \
	  --out build/crossings/ss_passives_low_hot -j 3
	$(CROSSINGS) held stability --corner ff_passives_high --at temp=-40 --at vdd=1.98 \
	  --out build/crossings/ff_passives_high_cold_1v98 -j 3
	$(CROSSINGS) edge --corner ff_passives_high --at temp=-40 --at vdd=1.62 \
	  --out build/crossings/ff_passives_high_cold_1v62 -j 3
	$(CROSSINGS) startup offset decide --corner ff_passives_high --at temp=125 --at vdd=1.98 \
	  --out build/crossings/ff_passives_high_hot_1v98 -j 3
	$(CROSSINGS) offset decide --corner ff_passives_high --at temp=125 --at vdd=1.62 \
	  --out build/crossings/ff_passives_high_hot_1v62 -j 3

field-sweep: setup
	$(VENV)/bin/python -m model.field_sweep --seeds 200

pending:
	cat signoff/pending

clean:
	rm -rf build
