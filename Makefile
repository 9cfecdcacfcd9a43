CONFIG := signoff/vibra.toml

RUN := build/signoff/vibra

.PHONY: all netlists loop delay-line test pytest signoff report clean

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

report:
	python3 -m vibra.report $(RUN) doc "the sign-off run"
	python3 -m vibra.plots $(RUN)/spec/delay_line/tt/tuning.csv doc/tuning_tt.png

clean:
	rm -rf build
