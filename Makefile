# NEQUA job control: thin. `make` builds the CI sample and signs it off; `make test` is the test command.
PYTHON ?= python3
JOBS ?= $(shell nproc)
CI_CELLS := INVx1_ASAP7_75t_R,NAND2xp5_ASAP7_75t_R,AOI22xp33_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R,MAJIxp5_ASAP7_75t_R
CI_OUT := build/ci
# Qcrit surfaces of the CI sample at tt (use case 2)
CI_SURFACES := INVx1_ASAP7_75t_R:n,INVx1_ASAP7_75t_R:p,NAND2xp5_ASAP7_75t_R:n
CORNERS := tt ss ff
LIB_OUT := build/library
LIB_CELLS := $(shell for f in R L SL; do for k in INVx1 NAND2xp5 AOI22xp33 XOR2xp5 MAJIxp5 BUFx4; do \
               printf '%s_ASAP7_75t_%s,' $$k $$f; done; done)
# Each step of `make test` under .ci/run, timed with its ngspice runs (.ci/step); plain elsewhere
STEP := .ci/step

.PHONY: all setup ci ci-qcrit ci-nldm nldm-report surface map time signoff pending-check library cost pytest test clean

all: ci signoff

# The package and its test tools, installed once per checkout (again when pyproject.toml changes).
INSTALLED := build/.installed

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

setup: $(INSTALLED)

# The fixed CI sample, characterised afresh (no result cache): Qcrit and its Liberty per corner, the NLDM
# tables, then the surfaces at tt, whose states are chosen from the Qcrit results.
ci: $(INSTALLED)
	rm -rf $(CI_OUT)
	$(MAKE) ci-qcrit
	$(MAKE) ci-nldm
	$(MAKE) surface
	$(MAKE) map
	$(MAKE) time

ci-qcrit:
	rm -rf $(CI_OUT)/qcrit $(CI_OUT)/lib
	$(STEP) qcrit -- $(PYTHON) -m nequa.cli qcrit --cells $(CI_CELLS) --corners tt,ss,ff --out $(CI_OUT) -j $(JOBS) \
	  --no-cache
	$(STEP) liberty -- $(PYTHON) -m nequa.cli liberty --out $(CI_OUT)

ci-nldm:
	rm -rf $(CI_OUT)/nldm
	$(STEP) nldm -- $(PYTHON) -m nequa.cli nldm --cells $(CI_CELLS) --corners tt,ss,ff --out $(CI_OUT) -j $(JOBS) \
	  --no-cache
	$(STEP) liberty -- $(PYTHON) -m nequa.cli liberty --out $(CI_OUT)

# The surfaces, then the Liberty again so that the tt libraries carry them
surface:
	rm -rf $(CI_OUT)/surface
	$(STEP) surface -- $(PYTHON) -m nequa.cli surface --names $(CI_SURFACES) --out $(CI_OUT) -j $(JOBS) --no-cache
	$(STEP) liberty -- $(PYTHON) -m nequa.cli liberty --out $(CI_OUT)

# Map every design of nequa/sta.py (tests/cases/DESIGN.v) onto each corner's _R Liberty of OUT with Yosys and ABC
# (synth/map_design.tcl) and link it in OpenSTA (sta/link_design.tcl). Any Yosys or OpenSTA warning or error, any
# cell not of the Liberty or a failed SAT proof against the RTL fails.
OUT ?= $(CI_OUT)

map:
	$(STEP) map -- $(PYTHON) -m nequa.cli map --out $(OUT)

# Each design's path cases (sta/cases/DESIGN.tcl) in OpenSTA (sta/time_design.tcl), its slew and capacitance
# limits, its SDF, and that SDF read back by a fresh OpenSTA: no warning, and every path within 0.1 ps.
time:
	$(STEP) time -- $(PYTHON) -m nequa.cli time --out $(OUT)

# reports/nldm.md and its figure from the full library and signoff's run on it (the end of `make library`)
nldm-report:
	$(PYTHON) -m nequa.cli nldm-report --out $(LIB_OUT) --signoff build/signoff/library --write reports/nldm.md \
	  --png reports/nldm_delay.png --scope "the full library"

signoff: $(INSTALLED)
	$(STEP) signoff -- signoff run signoff/nequa.toml
	$(STEP) signoff -- $(MAKE) pending-check

# The CI sample's rows against its build; the library's spec rows against its configuration.
pending-check:
	$(PYTHON) -m nequa.pending signoff/nequa.toml --pending signoff/pending --failures $(CI_OUT)/qcrit/failures.txt \
	  --surfaces $(CI_OUT)/surface
	$(PYTHON) -m nequa.pending signoff/library.toml --pending signoff/pending --rows-only

# The full library: six cells x three flavours x three corners, Qcrit and NLDM, both surfaces of each cell at
# tt, the designs mapped and timed on the _R libraries, the sign-off and the reports. The work-function main
# effect of INVx1_R's n-strike surface is checked against two direct searches.
LIB_SURFACE_REPORT := --write reports/surface.md --png reports/surface_errors.png --effects-png reports/surface_effects.png \
  --before reports/centre_bias_before.json

library: $(INSTALLED)
	rm -rf $(LIB_OUT)/qcrit $(LIB_OUT)/lib $(LIB_OUT)/surface $(LIB_OUT)/nldm $(LIB_OUT)/map $(LIB_OUT)/paths_cache \
	  $(LIB_OUT)/qcrit_bench_cache $(LIB_OUT)/surface_bench_cache
	$(PYTHON) -m nequa.cli qcrit --cells $(LIB_CELLS) --corners tt,ss,ff --out $(LIB_OUT) -j $(JOBS) --no-cache
	$(PYTHON) -m nequa.cli nldm --cells $(LIB_CELLS) --corners tt,ss,ff --out $(LIB_OUT) -j $(JOBS) --no-cache
	$(PYTHON) -m nequa.cli surface --cells $(LIB_CELLS) --strikes n,p --out $(LIB_OUT) -j $(JOBS) --no-cache
	$(PYTHON) -m nequa.cli main-effect $(LIB_OUT)/surface/INVx1_ASAP7_75t_R/s0_n.json --input x4
	$(PYTHON) -m nequa.cli liberty --out $(LIB_OUT)
	$(PYTHON) -m nequa.cli report --out $(LIB_OUT) --write reports/qcrit.md --png reports/qcrit_load_tt.png
	$(PYTHON) -m nequa.cli surface-report --out $(LIB_OUT) $(LIB_SURFACE_REPORT)
	$(MAKE) map OUT=$(LIB_OUT)
	$(MAKE) time OUT=$(LIB_OUT)
	signoff run signoff/library.toml
	$(MAKE) nldm-report
	$(PYTHON) -m nequa.pending signoff/library.toml --pending signoff/pending --failures $(LIB_OUT)/qcrit/failures.txt \
	  --surfaces $(LIB_OUT)/surface

# Surface against brute-force Monte Carlo, INVx1_R n-strike, after `make library` (reports/performance.md)
cost: $(INSTALLED)
	rm -rf build/cost
	$(PYTHON) -m nequa.cli cost --name INVx1_ASAP7_75t_R:n --qcrit $(LIB_OUT) --out build/cost -j $(JOBS)

pytest: $(INSTALLED)
	$(STEP) pytest -- $(PYTHON) -m pytest -q -n $(JOBS)

test: pytest ci signoff

clean:
	rm -rf build
