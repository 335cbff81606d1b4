PYTHON ?= python3
CONFIG := signoff/heimux.toml
CORNER ?= tt
RUN ?= build/signoff/heimux
STAMP := build/.deps

.PHONY: all test loop model line logic flow layout step-compare jitter-check signoff validate behavioural swap wireload crossings crossings-memory datasheet costs bench-% clean

all: test signoff

$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q

loop: $(STAMP)
	signoff sim $(CONFIG) loop --corner $(CORNER)

model: $(STAMP)
	signoff sim $(CONFIG) model --corner $(CORNER)

# the recorded comparison that chose the loop runs' maximum step (doc/loop_bringup.rst): both steps at
# one corner, every figure of the loop bench printed for each
step-compare: $(STAMP)
	signoff sim $(CONFIG) loop --corner $(CORNER) --at max_step=1e-12,1.5e-12 --out build/step-compare | tee build/step-compare-$(CORNER).txt

# the recorded check of the jitter estimate's kicks (Jitter estimate, Check of the kicks), in the folder of a
# noise bench run at tt
NOISE_RUN ?= build/signoff/heimux/spec/noise/tt
jitter-check: $(STAMP)
	SIGNOFF_HEADER=$(NOISE_RUN)/header.spice SIGNOFF_NETLIST=$(NOISE_RUN)/cells.spice SIGNOFF_DIR=$(NOISE_RUN) \
	SIGNOFF_VDD=0.7 SIGNOFF_CFAC=1.0 SIGNOFF_RFAC=1.0 SIGNOFF_TEMP=25 SPICE_USERINIT_DIR=$(NOISE_RUN)/../../../spice \
	$(PYTHON) benches/noise.py --check > build/jitter-check.txt; status=$$?; cat build/jitter-check.txt; exit $$status

line: $(STAMP)
	signoff sim $(CONFIG) line --corner $(CORNER)

logic: $(STAMP)
	signoff sim $(CONFIG) logic --corner tt

# the logic through the stock OpenROAD flow into build/flow
flow: $(STAMP)
	$(PYTHON) flow/flow.py

# doc/logic_layout.png from a fresh flow run
layout: flow
	klayout -zz -r flow/layout_png.py -rd gds=build/flow/results/asap7/heimux_logic/base/6_final.gds -rd out=doc/logic_layout.png

bench-%: $(STAMP)
	signoff sim $(CONFIG) $* --corner $(CORNER)

behavioural:
	@mkdir -p build/loop_behavioural
	ngspice -b benches/loop_behavioural.sp

# every bench and the loop at wl = 1 and 2 at every corner, outside CI, into doc/wireload.rst
wireload: $(STAMP)
	$(PYTHON) -m heimux.studies wireload --run build/wireload --doc doc/wireload.rst

# each block's shortest bench at the crossings of the specification's ranges, and the model bench at the
# two crossings of passives against transistors, into doc/crossings.rst
crossings: $(STAMP)
	$(PYTHON) -m heimux.studies crossings --run build/crossings --doc doc/crossings.rst

# the memory bench at every end of supply, temperature and passives for each process, three crossings at a
# time, into a table of gamma beside the line's gain
MEMORY_RUN ?= build/crossings_memory
crossings-memory: $(STAMP)
	$(PYTHON) -m heimux.studies crossings-memory --run $(MEMORY_RUN) --doc $(MEMORY_RUN)/memory.rst

# every bench run's cost in core-seconds and its place in a recorded signoff run
costs: $(STAMP)
	$(PYTHON) -m heimux.costs --run $(RUN)

# the datasheet and its plots from one recorded signoff run
datasheet: $(STAMP)
	$(PYTHON) -m heimux.datasheet --run $(RUN) --doc doc/datasheet.rst --plots doc/

validate:
	signoff validate $(CONFIG)
	signoff lock

signoff: $(STAMP)
	signoff run $(CONFIG)

clean:
	rm -rf build

swap: $(STAMP)
	@mkdir -p build/swap
	$(PYTHON) benches/swap.py --band $(BAND) --vctrl $(VCTRL) | tee build/swap/result.md
