CORNER ?= tt
FCW ?= 20.4375
BLOCK ?= vco
SCALE ?= 2
CONFIG := signoff/pll.toml
COSIM := build/cosim

.PHONY: all cosim check test signoff bench loop settle top power model budget wireload datasheet clean

all: cosim

cosim: $(COSIM)/pll_ctrl_cosim.so $(COSIM)/divider_cosim.so

RATIO_AHEAD ?= 1
SAMPLE_EDGE ?= 0

# vlnggen takes only a top file ending in .v, and every library it links exports the same class
# names, so each is relinked with -Bsymbolic to let two of them share one ngspice run
define vlnggen_link
	cd $(COSIM)/$(1) && g++ --shared -Wl,-Bsymbolic $(2)_obj_dir/verilator_shim.o $(2)_obj_dir/verilated.o \
		$(2)_obj_dir/verilated_threads.o $(2)_obj_dir/Vlng__ALL.a -pthread -lpthread -o ../$(2).so
endef

# the logic's sources, in compile order
CTRL_SOURCES := $(addprefix rtl/,$(shell cat rtl/pll_ctrl.f))

$(COSIM)/pll_ctrl_cosim.so: rtl/pll_ctrl.f $(CTRL_SOURCES) rtl/pll_ctrl_cosim.sv rtl/pll_signs.svh
	rm -rf $(COSIM)/ctrl && mkdir -p $(COSIM)/ctrl
	cp rtl/pll_ctrl_cosim.sv $(COSIM)/ctrl/pll_ctrl_cosim.v
	cp $(CTRL_SOURCES) rtl/pll_signs.svh $(COSIM)/ctrl/
	cd $(COSIM)/ctrl && ngspice vlnggen -- --x-initial-edge -GRATIO_AHEAD=$(RATIO_AHEAD) \
		--top-module pll_ctrl_cosim pll_ctrl_cosim.v $(notdir $(CTRL_SOURCES)) > vlnggen.log 2>&1
	$(call vlnggen_link,ctrl,pll_ctrl_cosim)

$(COSIM)/divider_cosim.so: model/divider_cosim.sv
	rm -rf $(COSIM)/divider && mkdir -p $(COSIM)/divider
	cp model/divider_cosim.sv $(COSIM)/divider/divider_cosim.v
	cd $(COSIM)/divider && ngspice vlnggen -- -GSAMPLE_EDGE=$(SAMPLE_EDGE) \
		--top-module divider_cosim divider_cosim.v > vlnggen.log 2>&1
	$(call vlnggen_link,divider,divider_cosim)

test:
	python3 -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

check: cosim test signoff

bench: cosim
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

loop: cosim
	LOOP_MODE=wholeloop LOOP_FCW=$(FCW) signoff sim $(CONFIG) handloop --corner $(CORNER)

settle: cosim
	LOOP_FCW=$(FCW) signoff sim $(CONFIG) loop --corner $(CORNER)

# the model is built from source by its runner, at the typed tt parameters unless MODEL_PARAMS names others
MODEL_PARAMS ?= tests/cases/model_tt.json
TEST ?= all
model:
	python3 model/run.py --params $(MODEL_PARAMS) --test $(TEST) --out build/model/runs

top power: cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the budget's table prints with the bench's figures, and its plot needs matplotlib
budget:
	signoff sim $(CONFIG) budget --corner $(CORNER) --out build/budget
	python3 doc/plots.py --budget build/budget/spec/budget/$(CORNER)

wireload datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
