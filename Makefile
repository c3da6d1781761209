# NEQUA job control: thin. `make` builds the CI sample and signs it off; `make test` is the test command.
PYTHON ?= python3
JOBS ?= $(shell nproc)
CI_CELLS := INVx1_ASAP7_75t_R,NAND2xp5_ASAP7_75t_R
CI_OUT := build/ci
CORNERS := tt ss ff

.PHONY: all setup ci reads signoff pending-check pytest test clean

all: ci signoff

setup:
	$(PYTHON) -m pip install -e '.[test]'

# The fixed CI sample, characterised afresh (no result cache), then its Liberty per corner.
ci:
	rm -rf $(CI_OUT)
	nequa qcrit --cells $(CI_CELLS) --corners tt,ss,ff --out $(CI_OUT) -j $(JOBS) --no-cache
	nequa liberty --out $(CI_OUT)
	$(MAKE) reads

# OpenSTA and Yosys read every written Liberty; any warning or error fails.
reads:
	@for lib in $(CI_OUT)/lib/*/*.lib; do \
	  echo "read_liberty $$lib" > $(CI_OUT)/read_lib.tcl; \
	  out=$$(sta -no_init -no_splash -exit $(CI_OUT)/read_lib.tcl 2>&1); \
	  if [ -n "$$out" ]; then echo "OpenSTA on $$lib:"; echo "$$out"; exit 1; fi; \
	  out=$$(yosys -q -p "read_liberty -lib $$lib" 2>&1); \
	  if [ -n "$$out" ]; then echo "Yosys on $$lib:"; echo "$$out"; exit 1; fi; \
	  echo "OpenSTA and Yosys read $$lib with no warning"; \
	done

signoff:
	signoff run signoff/nequa.toml
	$(MAKE) pending-check

pending-check:
	$(PYTHON) -m nequa.pending signoff/nequa.toml --pending signoff/pending --failures $(CI_OUT)/qcrit/failures.txt

pytest:
	$(PYTHON) -m pytest -q

test: pytest ci signoff

clean:
	rm -rf build
