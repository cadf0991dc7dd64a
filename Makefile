# Rebtune build

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
SIGNOFF  ?= signoff
IVFLAGS  := -g2012 -Wall
CONFIG   := signoff/rebtune.toml
TOOLS    := ngspice $(IVERILOG) $(VVP) $(SIGNOFF)
CONVERT  := build/signoff/rebtune.sim.convert/spec/convert/tt
CROSSING_BENCHES := bias ota_char loop1 loop2 por comparator kick noise dac
JOBS     ?= 2

.PHONY: all setup logic logic-test flow tables unit-test test convert crossings range settled layout wide-space extract mim-edge model-plots chop-plot

all: logic

# Install the Python packages and check the tools on PATH
setup: build/setup.done

build/setup.done: requirements.txt
	mkdir -p build
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Compile the logic for d_cosim
logic: build/tuner.vvp

build/tuner.vvp: rtl/tuner_cosim.sv rtl/tuner.sv
	mkdir -p build
	$(IVERILOG) $(IVFLAGS) -s tuner_cosim -o $@ $^

# Run the logic testbench
build/tuner_tb.vvp: tests/logic/tuner_tb.sv rtl/tuner.sv
	mkdir -p build
	$(IVERILOG) $(IVFLAGS) -s tuner_tb -o $@ $^

logic-test: build/tuner_tb.vvp
	$(VVP) -N $<

# Place and route the logic in the kit's stock OpenROAD flow; about 3 minutes
flow:
	bash flow/tuner.sh

# Regenerate the gm/ID tables and check them against the committed ones
tables: setup
	$(PYTHON) sizing/gmid.py
	git diff --exit-code -- sizing/tables

# Test the project's own measurements
unit-test: setup
	$(PYTHON) -m pytest -v tests

# Run every test and the whole sign-off of each configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: setup logic extract wide-space tables unit-test logic-test
	@status=0; for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Run the typical conversion and plot its sinc2 output
convert: setup logic extract
	$(SIGNOFF) sim $(CONFIG) convert --corner tt
	$(PYTHON) -m rebtune.plot $(CONVERT)/convert.dat build/convert.png

# Run each block bench once at the crossed corners, outside CI; about 10 minutes on two cores
crossings: setup
	$(SIGNOFF) validate crossings/crossings.toml
	@echo "crossings: $(CROSSING_BENCHES) at the corners of crossings/crossings.toml"
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --out build/crossings
	@echo "crossings: table in build/crossings/spec/table.md"

# Run the whole circuit at full scale and in overload at slow and fast, outside CI; about 25 minutes on six cores
range: setup logic extract
	$(SIGNOFF) validate range/range.toml
	@echo "range: +-1.04 FS and a 1 ms overload at the slow and fast corners"
	$(SIGNOFF) sim range/range.toml range_pos range_neg overload -j 6 --out build/range
	@echo "range: table in build/range/spec/table.md"

# Run the typical conversion for twelve sinc2 windows and judge it against the settled electrode
# source, outside CI; about 60 minutes of one core
settled: setup logic extract
	$(SIGNOFF) validate settled/settled.toml
	@echo "settled: +0.9 FS through the electrode model for 12.32 ms at tt"
	$(SIGNOFF) sim settled/settled.toml settled --corner tt --out build/settled
	@echo "settled: table in build/settled/spec/table.md, every window in build/settled/spec/settled/tt/post.log"

# Run the model benches at each corner and plot their results, outside CI; about 30 minutes
MODEL_CORNERS := tt slow fast

model-plots: setup logic extract
	@for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model model_dc --corner $$corner --samples 0 -j 2 --out build/model/$$corner || exit 1; \
	done
	$(PYTHON) -m rebtune.model_plot $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/spec/model/$(corner)) \
	  --dc $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/spec/model_dc/$(corner)) --out doc

# Run the chopped conversion at slow and fast and plot x1 and the virtual grounds, outside CI;
# about 15 minutes on two cores
CHOP_RUN := build/chop/spec/convert_chop

chop-plot: setup logic extract
	$(SIGNOFF) sim $(CONFIG) convert_chop --corner slow,fast -j 2 --out build/chop
	$(PYTHON) -m rebtune.chop_plot doc/chop_waveforms.png "slow (extracted int1)" $(CHOP_RUN)/slow/convert.dat \
	  "fast (extracted int1)" $(CHOP_RUN)/fast/convert.dat

# Draw int1 and its picture
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.py
	mkdir -p build/layout
	$(KLAYOUT_ENV) klayout -zz -r layout/int1.py

# Check the wide-line metal spaces, which the kit's deck as signoff runs it leaves unreported
wide-space: build/layout/int1.gds
	$(PYTHON) layout/wide_space.py $<

doc/int1_layout.png: build/layout/int1.gds layout/picture.py
	$(KLAYOUT_ENV) klayout -zz -rd gds=$< -rd png=$@ -r layout/picture.py

# Extract a bare unit of each bank and print what Magic puts between its plates
mim-edge:
	mkdir -p build/mim
	$(KLAYOUT_ENV) klayout -zz -r layout/mim_units.py
	$(SIGNOFF) extract layout/mim_units.toml mim_csc mim_c1
	@grep -H "^Cw.* bottom top \|^Cw.* top bottom " build/extracted/mim_csc.spice build/extracted/mim_c1.spice

# Extract int1 and fold its parallel fingers, which the whole-circuit benches simulate
extract: build/extracted/int1_merged.spice

build/extracted/int1_merged.spice: build/layout/int1.gds layout/merge.py
	$(SIGNOFF) extract signoff/int1.toml int1
	$(PYTHON) layout/merge.py build/extracted/int1.spice $@
