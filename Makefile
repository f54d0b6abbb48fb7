# palisade build and benches

PYTHON ?= python3
CORNER ?= typ
SEED ?= 1
VCM ?= 0.3
CONFIG := signoff/palisade.toml
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/palisade.limits.toml | head -4)
COSIM := build/sar_cal_cosim.so

.PHONY: all setup tables bench cal crossings plots test check-corner check-seed clean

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
$(COSIM): rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	rm -rf build/sar_cal_cosim && mkdir -p build/sar_cal_cosim
	cd build/sar_cal_cosim && ngspice vlnggen -- --top-module sar_cal_cosim ../../rtl/sar_cal_cosim.sv ../../rtl/sar_cal.sv
	mv build/sar_cal_cosim/.so $@

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)" >&2; exit 2;; esac

check-seed:
	@case "$(SEED)" in ''|*[!0-9]*) echo "SEED must be a whole number, not '$(SEED)'" >&2; exit 2;; esac

# every bench at one corner, at each condition that its rows name
bench: check-corner $(COSIM) build/preamp_core.gds
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) trim --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim $(CONFIG) delay --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim $(CONFIG) gain --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim $(CONFIG) cmfb --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim $(CONFIG) startup --corner $(CORNER) --at temp=-40,125
	signoff sim $(CONFIG) noise --corner $(CORNER) --at temp=125
	signoff sim $(CONFIG) current --corner $(CORNER)
	signoff sim $(CONFIG) cal --corner $(CORNER) --at vcm=0.05,0.3
	signoff sim $(CONFIG) drift --corner $(CORNER)
	signoff sim signoff/preamp_core.toml core_gain --corner $(CORNER) --at vcm=0.05,0.3

cal: check-corner check-seed build/.setup $(COSIM)
	$(PYTHON) -m palisade.cal --corner $(CORNER) --seed $(SEED) --vcm $(VCM)

# shortest benches at the process, supply, temperature and passive crossings, outside CI
crossings: build/.setup $(COSIM) build/preamp_core.gds
	$(PYTHON) -m palisade.crossings $(if $(JOBS),--jobs $(JOBS))

# datasheet plots, from a calibration run and a gain run at typ, and the drawn core
plots: build/.setup $(COSIM)
	$(PYTHON) -m palisade.layout --png doc/preamp_core.png
	$(PYTHON) -m palisade.cal --corner typ --seed 1 --vcm 0.3
	$(PYTHON) -m palisade.plots cal build/cal/typ_seed1_vcm0.3 doc/cal_typ.png
	signoff sim $(CONFIG) gain --corner typ --at vcm=0.3 --out build/signoff/plots
	$(PYTHON) -m palisade.plots gain build/signoff/plots/spec/gain/typ_vcm_0.3/gain.txt doc/gain_typ.png

# drawn preamp core from the kit's PCells; always redrawn, as it takes seconds
.PHONY: layout build/preamp_core.gds
layout: build/preamp_core.gds
build/preamp_core.gds: build/.setup
	$(PYTHON) -m palisade.layout --out $@

test: build/.setup $(COSIM) build/preamp_core.gds
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
