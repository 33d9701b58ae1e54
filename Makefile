# violetmatchline build and checks

PYTHON ?= python3
CONFIG := signoff/violetmatchline.toml
SIM := signoff sim $(CONFIG)
TYPICAL := build/signoff/violetmatchline.sim

.PHONY: all setup levels stimulus tables test signoff check typical clean

all: levels stimulus

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

levels:
	$(PYTHON) scripts/gen_levels.py

stimulus:
	$(PYTHON) scripts/gen_stimulus.py

tables:
	$(PYTHON) scripts/sweep_tables.py --out build/tables

test: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: test signoff

# write and search the pattern at typical, then print the vectors, delay and energy
typical: setup all
	$(SIM) macro --corner typical
	@grep '^search' $(TYPICAL).macro/spec/macro/typical/post.log
	$(SIM) search --corner typical
	$(SIM) energy --corner typical

clean:
	rm -rf build
