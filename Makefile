# violetmatchline build and checks

PYTHON ?= python3
CONFIG := signoff/violetmatchline.toml
CONFIGS := $(CONFIG) signoff/row.toml signoff/passives.toml
TYPICAL := build/typical

.PHONY: all setup levels stimulus layout rtl picture tables test signoff check typical crossings encoder model-records plots noise clean

all: levels stimulus layout rtl

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

levels:
	$(PYTHON) scripts/gen_levels.py

stimulus:
	$(PYTHON) scripts/gen_stimulus.py

layout:
	$(PYTHON) layout/row.py --out build/layout

# the encoder image that the macro bench loads through d_cosim
rtl: build/rtl/prio_encoder.vvp

build/rtl/prio_encoder.vvp: rtl/prio_encoder.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# needs the klayout Python module
picture: layout
	$(PYTHON) layout/plot.py --gds build/layout/tcam_row.gds --out doc/row_layout.png

tables:
	$(PYTHON) scripts/sweep_tables.py --out build/tables

test: setup
	$(PYTHON) -m pytest -q tests

# run every configuration, and fail at the end if any failed
# On this kind of machine each ngspice run takes 1.35 times as long with four running at once and 1.9
# times with eight, so the runs are spread over four cores at most.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

check: test signoff

# write and search the pattern at typical, then print the vectors, encoder outputs, delay and energy
# A missed row doesn't stop this job, because the verdict belongs to make check.
typical: setup all
	-signoff sim $(CONFIG) macro search energy --corner typical --out $(TYPICAL)
	@grep -E '^(search|encoder)' $(TYPICAL)/spec/macro/typical/post.log

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: setup all
	$(PYTHON) scripts/run_crossings.py --out build/crossings

# random 16-entry searches on the line model at typical, outside CI
# The model bench leaves its parameters in its run folder, and the records read them there.
MODEL := build/model
model-records: setup all
	-signoff sim $(CONFIG) model --corner typical --out $(MODEL)
	$(PYTHON) -m violetmatchline.records --parameters $(MODEL)/spec/model/typical/line_model.json \
		--searches 1000 --seed 1 > $(MODEL)/records.md
	cat $(MODEL)/records.md

# noise of a line held by one missing bit at the five corners, outside CI
noise: setup all
	for corner in typical slow fast sf fs; do signoff sim $(CONFIG) noise --corner $$corner --out build/noise || exit 1; done

# the datasheet's plots, from the run folders of a whole signoff run
plots:
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/violetmatchline --out doc

# priority encoder bench and flow, outside signoff
encoder:
	$(PYTHON) scripts/encoder_bench.py
	$(PYTHON) scripts/encoder_flow.py

clean:
	rm -rf build
