CONFIG := signoff/vibra.toml
RUN := build/signoff/vibra
FREF ?= 2e9

.PHONY: all setup netlists loop delay-line test pytest signoff report clean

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

delay-line: setup netlists
	signoff sim $(CONFIG) delay_line --corner tt

test: setup netlists pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@echo "pending items:"; cat signoff/pending
	signoff run $(CONFIG)

report:
	python3 -m vibra.report $(RUN) doc "the sign-off run"
	python3 -m vibra.plots $(RUN)/spec/delay_line/tt/tuning.csv doc/tuning_tt.png
	python3 -m vibra.plots lock $(RUN)/spec/loop/tt/errors.txt doc/lock_tt.png

clean:
	rm -rf build
