PYTHON ?= python3
CONFIG := signoff/heimux.toml
CORNER ?= tt
STAMP := build/.deps

.PHONY: all test loop line logic signoff validate behavioural swap bench-% clean

all: test signoff

$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q

loop: $(STAMP)
	signoff sim $(CONFIG) loop --corner $(CORNER)

line: $(STAMP)
	signoff sim $(CONFIG) line --corner $(CORNER)

logic: $(STAMP)
	signoff sim $(CONFIG) logic --corner tt

bench-%: $(STAMP)
	signoff sim $(CONFIG) $* --corner $(CORNER)

behavioural:
	@mkdir -p build/loop_behavioural
	ngspice -b benches/loop_behavioural.sp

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
