CONFIG := signoff/lna.toml
BENCHES := sp noise power pd function
CORNER ?= typical
CROSSINGS := slow_cold_high fast_hot_low slow_bcs fast_wcs
CROSSING_BENCHES := stage1 bias sp noise power pd
LINEARITY_CORNERS := typical fast_cold
CORNERS := typical slow_hot slow_cold fast_cold fast_hot
SCHEMATIC_RUNS := build/datasheet/schematic

RUN ?= build/signoff/lna
SCHEMATIC ?= $(wildcard $(SCHEMATIC_RUNS)/*)
MODEL ?=
LINEARITY ?=
GROUND_ARGS ?=
STRESS_ARGS ?=
MATCH_ARGS ?=
RETURNS_ARGS ?=
COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: check test layout plot model signoff sim stage1 decoupling gmid recentre trials extracted match ground isolation returns stress crossings linearity schematic datasheet cases fingers clean

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

check: test signoff

test:
	python3 -m pytest -q tests

layout:
	$(KLAYOUT) -r layout/lna_core.py

plot: layout
	$(KLAYOUT) -r layout/plot.py

model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf model/lna.va -o $@

signoff: layout model
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

sim:
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done
	for bench in $(BENCHES); do \
	  echo; echo "$$bench"; cat build/signoff/lna.sim.$$bench/spec/table.md || exit 1; \
	done

stage1:
	for corner in fast_cold slow_cold; do \
	  signoff sim $(CONFIG) stage1 --corner $$corner || exit 1; \
	done

decoupling:
	signoff sim $(CONFIG) decoupling --corner $(CORNER)

gmid:
	python3 design/gmid.py

recentre:
	python3 design/recentre.py --write

trials:
	python3 design/trials.py

extracted: layout
	signoff extract signoff/lna_core.toml lna_core

match: extracted
	python3 design/match.py $(MATCH_ARGS)

# the whole output is recorded, a failing run's too, and the target fails with the sweep
ground: SHELL := /bin/bash
ground: extracted
	mkdir -p build
	set -o pipefail; python3 design/ground_sweep.py $(GROUND_ARGS) 2>&1 | tee build/ground.txt

isolation: SHELL := /bin/bash
isolation: extracted
	mkdir -p build
	set -o pipefail; python3 design/ground_sweep.py --isolation --corners $(CORNERS) --jobs 1 2>&1 | tee build/isolation.txt

# bash for pipefail and for its time keyword, whose figures close the record
stress: SHELL := /bin/bash
stress: extracted
	mkdir -p build
	set -o pipefail; { time python3 design/stress_sweep.py $(STRESS_ARGS); } 2>&1 | tee build/stress.txt

returns: SHELL := /bin/bash
returns: extracted
	mkdir -p build
	set -o pipefail; python3 design/returns.py $(RETURNS_ARGS) 2>&1 | tee build/returns.txt

# every run is recorded, failures too, and the target fails if any run did
crossings: layout
	mkdir -p build
	: > build/crossings.txt
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim design/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings.$$bench.$$corner.log 2>&1 || status=1; \
	    grep -E "^$$bench $$corner:|^row " build/crossings.$$bench.$$corner.log | tee -a build/crossings.txt; \
	  done; \
	done; \
	exit $$status

# bash for its time keyword, which puts the wall and cpu time of each run in its log
linearity: SHELL := /bin/bash
linearity: layout
	mkdir -p build
	: > build/linearity.txt
	status=0; \
	for corner in $(LINEARITY_CORNERS); do \
	  { time signoff sim design/linearity.toml linearity --corner $$corner --samples 0 \
	      --out build/signoff/linearity.$$corner; } > build/linearity.$$corner.log 2>&1 || status=1; \
	  grep -q "p1db_in_dbm=" build/linearity.$$corner.log || status=1; \
	  grep -E "^linearity $$corner:|^(real|user)" build/linearity.$$corner.log | tee -a build/linearity.txt; \
	done; \
	exit $$status
# one run folder a bench and corner, since each signoff sim empties its folder
schematic: model
	rm -rf $(SCHEMATIC_RUNS)
	for bench in sp noise package_sp package_noise function model; do \
	  for corner in $(CORNERS); do \
	    signoff sim design/schematic.toml $$bench --corner $$corner --samples 0 --out $(SCHEMATIC_RUNS)/$$bench.$$corner || exit 1; \
	  done; \
	done
	for bench in sp power; do \
	  signoff sim design/schematic.toml $$bench --corner typical --samples 30 -j 2 --out $(SCHEMATIC_RUNS)/$$bench.mismatch || exit 1; \
	done
	signoff sim design/schematic.toml pd --corner fast_hot --samples 0 --out $(SCHEMATIC_RUNS)/pd.fast_hot

datasheet:
	python3 doc/plots.py --run $(RUN) --commit $(COMMIT) \
	  $(if $(strip $(SCHEMATIC)),--schematic $(SCHEMATIC)) \
	  $(if $(strip $(MODEL)),--model $(MODEL)) \
	  $(if $(strip $(LINEARITY)),--linearity $(LINEARITY))

cases:
	python3 tests/cases/make_cases.py

fingers:
	python3 ip/fingers.py $$(grep -l '^\* fingers ' ip/*.sp bench/*.sp)

clean:
	rm -rf build .pytest_cache
