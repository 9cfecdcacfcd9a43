CONFIG := signoff/vibra.toml
LEAVES := $(filter-out circuits/delay_line.sp circuits/dll.sp,$(wildcard circuits/*.sp))

.PHONY: all netlists loop delay-line test pytest signoff plots stand-in clean

all: netlists

netlists: build/netlists.ok

build/netlists.ok: $(wildcard circuits/*.sp) vibra/netlists.py
	python3 -m vibra.netlists circuits
	@mkdir -p build && touch $@

loop:
	signoff sim $(CONFIG) loop --corner tt

delay-line:
	signoff sim $(CONFIG) delay_line --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@echo "pending items:"; cat signoff/pending
	signoff run $(CONFIG)

plots:
	python3 -m vibra.plots build/signoff/vibra.sim.delay_line/spec/delay_line/tt/tuning.csv doc/tuning_tt.png

clean:
	rm -rf build
