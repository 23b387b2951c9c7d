# Rakel-Halfline: build, design runs and the sign-off.
# Every figure that counts comes from `signoff run` (see README.md); the targets below only
# prepare its inputs or run one bench at one corner while designing.

SIGNOFF ?= signoff
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all gen check-gen test main bench crossings pins signoff pending ci clean

all: gen

# regenerate the typed netlists (cells/gen) and benches (benches/gen, benches/blocks/gen)
gen:
	$(PYTHON) cells/gen/gen_levels.py
	$(PYTHON) cells/gen/gen_rowdec.py
	$(PYTHON) benches/gen/gen_benches.py
	$(PYTHON) benches/blocks/gen/gen_col_sense.py

# the committed generated files must equal what their generators write now
check-gen: gen
	git diff --exit-code -- cells benches

# the project's own tests (measurement and generator code)
test:
	$(PYTHON) -m pytest -q tests

# the main job: the whole macro writes and reads every word at 100 MHz at one corner
main: gen
	$(SIGNOFF) sim signoff/rakel.toml function --corner $(CORNER)

# any bench at one corner: make bench BENCH=read CORNER=ss (CONFIG=slice for the slice's bench)
CONFIG ?= rakel
bench: gen
	$(SIGNOFF) sim signoff/$(CONFIG).toml $(BENCH) --corner $(CORNER)

# each block's bench at the five crossings of the specification's ranges, outside CI
# (scripts/crossings; summary in build/crossings/summary.txt, record in doc/crossings.md)
crossings:
	scripts/crossings

# hold and set-up at the input pins (inputs changing after and before the edge), whole macro, at ss
# 0.75 V 0 C and ff 0.85 V 85 C, outside CI (scripts/pins; summary in build/pins/summary.txt, record
# in doc/pins.md); other corners or lists: make pins PINS_ARGS="--setup none ss:0.85:0"
PINS_ARGS ?=
pins:
	scripts/pins $(PINS_ARGS)

# the macro, then the column slice alone (signoff/slice.toml)
signoff: gen
	$(SIGNOFF) run signoff/rakel.toml
	$(SIGNOFF) run signoff/slice.toml

pending:
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending

# what .ci/run calls
ci: check-gen test signoff pending

clean:
	rm -rf build
