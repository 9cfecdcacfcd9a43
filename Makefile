CONFIG := signoff/vibra.toml
RUN := build/signoff/vibra
FREF ?= 2e9
JOBS ?= 8
SIGNOFF_RUN_NAME ?= the sign-off run

.PHONY: all setup netlists loop loops arbiter-grid arbiter-method model-method delay-line flow wire2 crossings diffusion test pytest signoff report clean

all: setup netlists

setup: build/setup.ok

build/setup.ok: .ci/install
	bash .ci/install
	@mkdir -p build && touch $@

netlists: build/netlists.ok

build/netlists.ok: $(wildcard circuits/*.sp) vibra/netlists.py
	python3 -m vibra.netlists circuits
	@mkdir -p build && touch $@

loop: setup netlists
	signoff sim $(CONFIG) loop --corner tt -D fref=$(FREF)

# outside ci: the loop bench at both ends of the range at every corner, six runs side by side, each with its
# drained run beside its main run
LOOP_CORNERS := tt ss_hot ff_cold
LOOP_FREQUENCIES := 1.8e9 2.2e9

loops: setup netlists
	@mkdir -p build/loops
	$(foreach f,$(LOOP_FREQUENCIES),$(foreach c,$(LOOP_CORNERS),\
		signoff sim $(CONFIG) loop -D fref=$(f) --corner $(c) -j 1 --out build/loops/$(c)_$(f) \
		> build/loops/$(c)_$(f).log 2>&1 &)) wait
	python3 -m vibra.loops build/loops doc/loops.rst

# outside ci: the arbiter bench at both ends of the range at every corner, six runs side by side
arbiter-grid: setup netlists
	@mkdir -p build/arbiter_grid
	$(foreach f,$(LOOP_FREQUENCIES),$(foreach c,$(LOOP_CORNERS),\
		signoff sim $(CONFIG) arbiter -D fref=$(f) --corner $(c) -j 1 --out build/arbiter_grid/$(c)_$(f) \
		> build/arbiter_grid/$(c)_$(f).log 2>&1 &)) wait
	python3 -m vibra.arbiter_grid build/arbiter_grid doc/arbiter_grid.rst

# outside ci: the arbiter bench at each corner, then the runs that check how it measures from its header and netlist
arbiter-method: setup netlists
	@mkdir -p build/arbiter_method
	$(foreach c,$(LOOP_CORNERS),\
		signoff sim $(CONFIG) arbiter --corner $(c) -j 1 --out build/arbiter_method/$(c) \
		> build/arbiter_method/$(c).log 2>&1;)
	python3 -m vibra.arbiter_method build/arbiter_method/checks doc/arbiter_method.rst \
		$(foreach c,$(LOOP_CORNERS),build/arbiter_method/$(c))

# outside ci: the model bench at every corner, then its shortened runs against the full runs they stand for
model-method: setup netlists
	@mkdir -p build/model_method
	$(foreach c,$(LOOP_CORNERS),\
		signoff sim $(CONFIG) model --corner $(c) --out build/model_method/$(c) > build/model_method/$(c).log 2>&1 &) wait
	python3 -m vibra.model_method build/model_method doc/model_method.rst

delay-line: setup netlists
	signoff sim $(CONFIG) delay_line --corner tt

flow: setup
	bash flow/run.sh build/flow/run

# outside ci: every bench at wire = 0.3 fF, and the block benches at the crossings
wire2: setup netlists
	python3 -m vibra.study wire2 --jobs $(JOBS) --write doc/wire2.rst --title "Doubled wire load"

crossings: setup netlists
	python3 -m vibra.study crossings --jobs $(JOBS) --write doc/crossings.rst --title "Crossings"
	python3 -m vibra.margins crossings build/crossings > doc/crossings_rows.rst

# outside ci: the per-fin diffusion against the kit's extracted INVx2 and INVx8 at tt
diffusion: setup
	python3 -m vibra.diffusion build/diffusion

test: setup netlists pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@echo "pending items:"; cat signoff/pending
	signoff run $(CONFIG)

report:
	python3 -m vibra.report $(RUN) doc "$(SIGNOFF_RUN_NAME)"
	python3 -m vibra.margins $(RUN) build/wire2 --base-name "$(SIGNOFF_RUN_NAME)" --study-name "make wire2" > doc/margins.rst
	python3 -m vibra.area circuits/dll.sp > doc/area.rst
	python3 -m vibra.flow --datasheet $(RUN)/spec/flow/tt/orfs "$(SIGNOFF_RUN_NAME)" > doc/controller.rst
	python3 -m vibra.plots layout $(RUN)/spec/flow/tt/orfs/results/asap7/controller/base/6_final.gds \
		doc/controller.png "routed controller at 550 MHz, $(SIGNOFF_RUN_NAME), layout"
	python3 -m vibra.plots tuning doc/tuning.png "delay-line tuning per band, $(SIGNOFF_RUN_NAME), schematic" \
		tt=$(RUN)/spec/delay_line/tt/tuning.csv ss_hot=$(RUN)/spec/delay_line/ss_hot/tuning.csv \
		ff_cold=$(RUN)/spec/delay_line/ff_cold/tuning.csv
	python3 -m vibra.plots lock $(RUN)/spec/loop/tt/errors.txt doc/lock_tt.png \
		"lock from start at 2 GHz, tt, $(SIGNOFF_RUN_NAME), schematic and model"
	python3 -m vibra.plots phase doc/phase_noise_tt.png \
		"phase noise at ck360 by source, tt, $(SIGNOFF_RUN_NAME), estimate from kick sensitivities and .noise" \
		$(RUN)/spec/model/tt/noise/jitter_spectra.csv

clean:
	rm -rf build
