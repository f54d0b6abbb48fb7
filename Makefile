# palisade build and benches

PYTHON ?= python3
CORNER ?= typ
SEED ?= 1
VCM ?= 0.3
CONFIG := signoff/palisade.toml
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/palisade.limits.toml | head -4)
# the project's own corners, which the error model covers too
OWN_CORNERS := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' signoff/palisade.toml)
COSIM := build/palisade_ctrl_cosim.so

# drawn blocks and the script that draws each
DRAWN := preamp_core trim_dac trim_ref strongarm sr_latch bias_tree cal_switch cmfb_amp
script_preamp_core := palisade.layout
script_trim_dac := palisade.layout_dac
script_trim_ref := palisade.layout_ref
script_strongarm := palisade.layout_strongarm
script_sr_latch := palisade.layout_sr_latch
script_bias_tree := palisade.layout_bias_tree
script_cal_switch := palisade.layout_cal_switch
script_cmfb_amp := palisade.layout_cmfb_amp
LAYOUTS := $(DRAWN:%=build/%.gds)

.PHONY: all setup tables bench cal model crossings plots test check-corner check-seed clean

all: $(COSIM)

# Python packages that the scripts and tests import
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p build && touch $@

tables: build/.setup
	$(PYTHON) -m palisade.tables --out build/tables

# Verilator build of the SAR for d_cosim. vlnggen names its output after a .v argument and
# exits 0 when Verilator fails, so the move is the check.
$(COSIM): rtl/palisade_ctrl_cosim.sv rtl/palisade_ctrl.sv rtl/sar_cal.sv
	rm -rf build/palisade_ctrl_cosim && mkdir -p build/palisade_ctrl_cosim
	cd build/palisade_ctrl_cosim && ngspice vlnggen -- --top-module palisade_ctrl_cosim ../../rtl/palisade_ctrl_cosim.sv ../../rtl/palisade_ctrl.sv ../../rtl/sar_cal.sv
	mv build/palisade_ctrl_cosim/.so $@

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)" >&2; exit 2;; esac

check-seed:
	@case "$(SEED)" in ''|*[!0-9]*) echo "SEED must be a whole number, not '$(SEED)'" >&2; exit 2;; esac

# every bench at one corner, at each condition that its rows name
bench: check-corner $(COSIM) $(LAYOUTS)
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) trim --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim $(CONFIG) delay --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim $(CONFIG) gain --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim $(CONFIG) cmfb --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim $(CONFIG) startup --corner $(CORNER) --at temp=-40,125
	signoff sim $(CONFIG) noise --corner $(CORNER) --at temp=125
	signoff sim $(CONFIG) current --corner $(CORNER)
	signoff sim $(CONFIG) hysteresis --corner $(CORNER)
	signoff sim $(CONFIG) cal --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim $(CONFIG) drift --corner $(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER)
	signoff sim $(CONFIG) model_range --corner $(CORNER)
	signoff sim signoff/preamp_core.toml core_gain --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim signoff/trim_dac.toml dac_weights --corner $(CORNER)
	signoff sim signoff/trim_ref.toml trim_ref --corner $(CORNER)

# the script takes the project's own corners as well, and refuses a common mode outside the specification's
cal: check-seed build/.setup $(COSIM)
	$(PYTHON) -m palisade.cal --corner $(CORNER) --seed $(SEED) --vcm $(VCM)

# error model: block runs without mismatch at every corner and our own (about a minute of CPU each,
# `make -j6 model`), then a million samples a corner before and after trim, so that a share of
# one in a million past the 1.5 mV limit would show
SAMPLES := 1000000
FITS := $(foreach corner,$(CORNERS) $(OWN_CORNERS),build/model/$(corner)/fit.json)
model: $(FITS)
	$(PYTHON) -m palisade.model stats --samples $(SAMPLES) --plot build/model/offset_histograms.png

build/model/%/fit.json: build/.setup palisade/model.py benches/harness.spice $(wildcard spice/*.spice)
	$(PYTHON) -m palisade.model fit --corner $*

# shortest benches at the process, supply, temperature and passive crossings, outside CI
crossings: build/.setup $(COSIM) $(LAYOUTS)
	$(PYTHON) -m palisade.crossings $(if $(JOBS),--jobs $(JOBS))

# datasheet plots: calibration on the schematic, the bench plots and the modes on the extracted cells, and the drawn cells
PLOTS := build/plots
plots: build/.setup $(COSIM) $(LAYOUTS) $(FITS)
	$(PYTHON) -m palisade.layout --png doc/preamp_core.png
	$(PYTHON) -m palisade.layout_dac --png doc/trim_dac.png
	$(PYTHON) -m palisade.layout_ref --png doc/trim_ref.png
	$(PYTHON) -m palisade.layout_bias_tree --png doc/bias_tree.png
	$(PYTHON) -m palisade.plots cells build/strongarm.gds build/sr_latch.gds build/cal_switch.gds build/cmfb_amp.gds doc/cells.png
	$(PYTHON) -m palisade.cal --corner typ --seed 1 --vcm 0.3 --out $(PLOTS)/cal
	$(PYTHON) -m palisade.plots cal $(PLOTS)/cal/typ_seed1_vcm0.3 doc/cal_typ.png
	signoff sim $(CONFIG) gain --corner typ --at vcm=0.3 --out $(PLOTS)/gain
	$(PYTHON) -m palisade.plots gain $(PLOTS)/gain/spec/gain/typ_vcm_0.3 doc/gain_typ.png
	signoff sim $(CONFIG) cmfb --corner typ --at vcm=0.3 --out $(PLOTS)/cmfb
	$(PYTHON) -m palisade.plots cmfb $(PLOTS)/cmfb/spec/cmfb/typ_vcm_0.3 doc/cmfb_typ.png
	signoff sim $(CONFIG) startup --corner typ --at temp=-40,125 -j 2 --out $(PLOTS)/startup
	$(PYTHON) -m palisade.plots startup $(PLOTS)/startup/spec/startup/typ_temp_-40.0 $(PLOTS)/startup/spec/startup/typ_temp_125.0 doc/startup_typ.png
	signoff sim $(CONFIG) trip_code --corner typ,slow,fast --at vcm=0.3 -j 3 --out $(PLOTS)/trip_code
	$(PYTHON) -m palisade.plots trip_code $(foreach corner,typ slow fast,$(PLOTS)/trip_code/spec/trip_code/$(corner)_vcm_0.3) doc/trip_code.png
	signoff sim $(CONFIG) function --corner typ --out $(PLOTS)/function
	$(PYTHON) -m palisade.plots modes $(PLOTS)/function/spec/function/typ doc/modes_typ.png
	$(PYTHON) -m palisade.model stats --samples $(SAMPLES) --plot doc/offset_histograms.png

# drawn blocks from the kit's PCells, each by its own script; always redrawn, as they take seconds
.PHONY: layout $(LAYOUTS)
layout: $(LAYOUTS)
$(LAYOUTS): build/%.gds: build/.setup
	$(PYTHON) -m $(script_$*) --out $@

# SAR bench in Verilator and reset test in Icarus, into build/sar
.PHONY: sar flow
sar:
	$(PYTHON) tb/run_sar.py

# stock ORFS flow of the mode logic (palisade_ctrl with sar_cal) with its slow and fast corners, into build/flow (about 3 minutes);
# it also writes the logic's power-down share that the function runs add
flow:
	$(PYTHON) flow/run_flow.py --write-share

test: build/.setup $(COSIM) $(LAYOUTS)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
