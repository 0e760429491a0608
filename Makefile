CONFIG := signoff/lna.toml
BENCHES := sp noise power pd function
CORNER ?= typical
CROSSINGS := slow_cold_high fast_hot_low slow_bcs fast_wcs typical_cold_low typical_cold_high typical_hot_low \
  typical_hot_high slow_hot_high fast_cold_low slow_bcs_cold slow_bcs_hot_high slow_bcs_cold_high fast_wcs_hot \
  fast_wcs_cold_low fast_wcs_hot_low
CROSSING_BENCHES ?= stage1 bias sp noise power pd package_sp package_noise
LINEARITY_CORNERS := typical fast_cold
STEP_P1DB_CORNERS ?= typical fast_cold
IIP3_BENCHES := iip3 package_iip3
CORNERS := typical slow_hot slow_cold fast_cold fast_hot
SUPPLY_CORNERS := typical fast_hot
COIL_BENCHES := sp noise power function
SCHEMATIC_RUNS := build/datasheet/schematic
SCHEMATIC_LOGS := build/datasheet/schematic_logs

RUN ?= build/signoff/lna
SCHEMATIC ?= $(wildcard $(SCHEMATIC_RUNS)/*)
MODEL ?=
LINEARITY ?=
GROUND_ARGS ?=
STRESS_ARGS ?=
MATCH_ARGS ?=
RETURNS_ARGS ?=
LOOP_ARGS ?=
COMMIT ?= $(shell git rev-parse --short HEAD)
JOBS ?= $(shell nproc)

# the project's own python, ahead of the system's in every recipe and in the runs that signoff starts
VENV := build/venv
PYTHON := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check venv test layout plot model signoff sim stage1 decoupling gmid recentre trials extracted match ground isolation returns stress crossings linearity step_p1db iip3 supply loop coils schematic datasheet cases fingers clean

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

check: test signoff

venv: $(PYTHON)

$(PYTHON): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(PYTHON)
	python3 -m pytest -q tests

layout:
	$(KLAYOUT) -r layout/lna_core.py

plot: layout
	$(KLAYOUT) -r layout/plot.py

model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf model/lna.va -o $@

signoff: layout model $(PYTHON)
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

sim: layout $(PYTHON)
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done
	for bench in $(BENCHES); do \
	  echo; echo "$$bench"; cat build/signoff/lna.sim.$$bench/spec/table.md || exit 1; \
	done

stage1: layout
	for corner in fast_cold slow_cold; do \
	  signoff sim $(CONFIG) stage1 --corner $$corner || exit 1; \
	done

decoupling: layout
	signoff sim $(CONFIG) decoupling --corner $(CORNER)

gmid: $(PYTHON)
	python3 design/gmid.py

recentre: $(PYTHON)
	python3 design/recentre.py --write --jobs $(JOBS)

trials: $(PYTHON)
	python3 design/trials.py --jobs $(JOBS)

extracted: layout
	signoff extract signoff/lna_core.toml lna_core

match: extracted $(PYTHON)
	python3 design/match.py --jobs $(JOBS) $(MATCH_ARGS)

# the whole output is recorded, a failing run's too, and the target fails with the sweep
ground: SHELL := /bin/bash
ground: extracted $(PYTHON)
	mkdir -p build
	set -o pipefail; python3 design/ground_sweep.py --jobs $(JOBS) $(GROUND_ARGS) 2>&1 | tee build/ground.txt

isolation: SHELL := /bin/bash
isolation: extracted $(PYTHON)
	mkdir -p build
	set -o pipefail; python3 design/ground_sweep.py --isolation --corners $(CORNERS) --jobs $(JOBS) 2>&1 | tee build/isolation.txt

# bash for pipefail and for its time keyword, whose figures close the record
stress: SHELL := /bin/bash
stress: extracted $(PYTHON)
	mkdir -p build
	set -o pipefail; { time python3 design/stress_sweep.py --jobs $(JOBS) $(STRESS_ARGS); } 2>&1 | tee build/stress.txt

returns: SHELL := /bin/bash
returns: extracted $(PYTHON)
	mkdir -p build
	set -o pipefail; python3 design/returns.py --jobs $(JOBS) $(RETURNS_ARGS) 2>&1 | tee build/returns.txt

# one run folder a bench and corner, so that the runs can go side by side. every run is recorded,
# failures too, and the target fails if any run did
crossings: SHELL := /bin/bash
crossings: layout $(PYTHON)
	mkdir -p build/crossings
	: > build/crossings.txt
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; \
	done | xargs -P $(JOBS) -n 2 bash -c 'signoff sim design/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/signoff/crossings.$$0.$$1 > build/crossings/$$0.$$1.log 2>&1' || status=1; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    grep -E "^$$bench $$corner:|^row " build/crossings/$$bench.$$corner.log | tee -a build/crossings.txt; \
	    grep -qE "^$$bench $$corner:" build/crossings/$$bench.$$corner.log || status=1; \
	  done; \
	done; \
	exit $$status

# bash for its time keyword, which puts the wall and cpu time of each run in its log
linearity: SHELL := /bin/bash
linearity: layout $(PYTHON)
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

# high-gain p1db of the plain schematic with both step blocks and without them, at each corner. the
# copy without them drops the two instances from a copy of ip/ in build/, and the target fails if
# that edit finds nothing. every run is recorded, failures too
# the copy without the step gets the coils from before the step, which its tanks were tuned with
step_p1db: SHELL := /bin/bash
step_p1db: $(PYTHON)
	rm -rf build/step_p1db
	mkdir -p build/step_p1db
	cp -r ip bench build/step_p1db/
	sed -i '/^xstep[12] /d' build/step_p1db/ip/lna_core.sp
	sed -i -e 's/^\.param ld1_inductance=.*/.param ld1_inductance=1.15n/' -e 's/^\.param lg2_inductance=.*/.param lg2_inductance=2.62n/' \
	  -e 's/^\.param ld2_inductance=.*/.param ld2_inductance=1.58n/' build/step_p1db/ip/lna.sp
	grep -q '^.param ld2_inductance=1.58n' build/step_p1db/ip/lna.sp
	grep -q '^xstep1 ' ip/lna_core.sp && grep -q '^xstep2 ' ip/lna_core.sp
	! grep -q '^xstep' build/step_p1db/ip/lna_core.sp
	: > build/step_p1db.txt
	status=0; \
	for corner in $(STEP_P1DB_CORNERS); do \
	  for bench in with_step without_step; do echo $$bench $$corner; done; \
	done | xargs -P $(JOBS) -n 2 bash -c '{ time signoff sim design/step_p1db.toml $$0 --corner $$1 --samples 0 \
	    --out build/signoff/step_p1db.$$0.$$1; } > build/step_p1db.$$0.$$1.log 2>&1' || status=1; \
	for corner in $(STEP_P1DB_CORNERS); do \
	  for bench in with_step without_step; do \
	    grep -E "^$$bench $$corner:|^(real|user)" build/step_p1db.$$bench.$$corner.log | tee -a build/step_p1db.txt; \
	    grep -q "p1db_in_dbm=" build/step_p1db.$$bench.$$corner.log || status=1; \
	  done; \
	  with=$$(grep -E "^with_step $$corner:" build/step_p1db.with_step.$$corner.log); \
	  without=$$(grep -E "^without_step $$corner:" build/step_p1db.without_step.$$corner.log); \
	  if echo "$$with" | grep -q "p1db_in_dbm=" && echo "$$without" | grep -q "p1db_in_dbm="; then \
	    echo "$$corner $$with $$without" | tr ',' ' ' | awk '{ for (i = 2; i <= NF; i++) { split($$i, pair, "="); \
	        if (pair[2] != "") { value[side, pair[1]] = pair[2] } else if ($$i ~ /^without_step/) { side = "without" } else if ($$i ~ /^with_step/) { side = "with" } } \
	      lost = value["without", "p1db_in_dbm"] - value["with", "p1db_in_dbm"]; \
	      printf "%s: input p1db %.2f dBm with the step blocks, %.2f dBm without, %.2f dB lost (limit 0.5 dB, target 0.2 dB)\n", \
	        $$1, value["with", "p1db_in_dbm"], value["without", "p1db_in_dbm"], lost; \
	      printf "%s: small-signal gain %.2f and %.2f dB, output p1db %.2f and %.2f dBm, with and without\n", \
	        $$1, value["with", "gain_small_db"], value["without", "gain_small_db"], value["with", "p1db_out_dbm"], value["without", "p1db_out_dbm"]; \
	      exit !(lost <= 0.5) }' | tee -a build/step_p1db.txt; \
	    [ $${PIPESTATUS[2]} -eq 0 ] || status=1; \
	  fi; \
	done; \
	exit $$status

iip3: SHELL := /bin/bash
iip3: layout $(PYTHON)
	mkdir -p build
	: > build/iip3.txt
	status=0; \
	for bench in $(IIP3_BENCHES); do \
	  { time signoff sim design/iip3.toml $$bench --corner typical --samples 0 \
	      --out build/signoff/$$bench; } > build/$$bench.log 2>&1 || status=1; \
	  grep -q "[ :]iip3_dbm=" build/$$bench.log || status=1; \
	  { grep -E "^$$bench typical:" build/$$bench.log; \
	    grep -hE "^(level |iip3: )" build/signoff/$$bench/spec/$$bench/typical/post.log; \
	    grep -E "^(real|user)" build/$$bench.log; } | tee -a build/iip3.txt; \
	done; \
	exit $$status

# supply current (vdd and iref) at three supplies; every run is recorded, and the change is
# taken against the current at 1.2 V
supply: SHELL := /bin/bash
supply: layout $(PYTHON)
	mkdir -p build
	: > build/supply.txt
	status=0; \
	for corner in $(SUPPLY_CORNERS); do \
	  signoff sim $(CONFIG) power --corner $$corner --samples 0 --at vdd=1.08,1.2,1.32 \
	    --out build/signoff/supply.$$corner > build/supply.$$corner.log 2>&1 || status=1; \
	  grep -E "^power $$corner vdd=" build/supply.$$corner.log | tee -a build/supply.txt; \
	  grep -E "^power $$corner vdd=" build/supply.$$corner.log | grep -q "vdd=1.32" || status=1; \
	done; \
	awk '{ split($$3, at, "="); corner = $$2; \
	       for (i = 4; i <= NF; i++) { split($$i, pair, "="); sub(",", "", pair[2]); value[pair[1]] = pair[2] } \
	       current[corner, at[2]] = value["supply_ma"] + value["iref_ua"] / 1000 } \
	     END { n = split("$(SUPPLY_CORNERS)", names, " "); \
	       for (k = 1; k <= n; k++) { c = names[k]; \
	         printf "%s: %.3f, %.3f and %.3f mA at 1.08, 1.20 and 1.32 V, change %.2f%% of the current at 1.20 V\n", \
	           c, current[c, "1.08:"], current[c, "1.2:"], current[c, "1.32:"], \
	           100 * (current[c, "1.32:"] - current[c, "1.08:"]) / current[c, "1.2:"] } }' build/supply.txt \
	  | tee -a build/supply.txt; \
	exit $$status

# the bias loops broken on the extracted core at every corner
loop: SHELL := /bin/bash
loop: extracted $(PYTHON)
	mkdir -p build
	set -o pipefail; python3 design/loop.py --jobs $(JOBS) $(LOOP_ARGS) 2>&1 | tee build/loop.txt

# the main rows with every coil at the highest dc resistance that the datasheet allows, every run
# recorded, failures too
coils: layout $(PYTHON)
	mkdir -p build/coil_high
	sed 's/^\(\.subckt coil a b sub l=1n\) rdc=0.3$$/\1 rdc=1.5/' ip/coil.sp > build/coil_high/coil.sp
	grep -q "rdc=1.5$$" build/coil_high/coil.sp
	: > build/coils.txt
	status=0; \
	for bench in $(COIL_BENCHES); do \
	  for corner in $(CORNERS); do \
	    signoff sim design/coil_high.toml $$bench --corner $$corner --samples 0 \
	      --out build/signoff/coil_high.$$bench.$$corner > build/coils.$$bench.$$corner.log 2>&1 || status=1; \
	    grep -E "^$$bench $$corner:|^row " build/coils.$$bench.$$corner.log | tee -a build/coils.txt; \
	  done; \
	done; \
	exit $$status

# one run folder a bench and corner, since each signoff sim empties its folder. the plain schematic
# is a comparison, so every run goes on after a missed row, the misses are listed in
# build/schematic.txt, and the target fails at the end
schematic: SHELL := /bin/bash
schematic: model $(PYTHON)
	rm -rf $(SCHEMATIC_RUNS) $(SCHEMATIC_LOGS)
	mkdir -p $(SCHEMATIC_RUNS) $(SCHEMATIC_LOGS)
	: > build/schematic.txt
	status=0; \
	for bench in sp noise package_sp package_noise function startup stress model; do \
	  for corner in $(CORNERS); do \
	    signoff sim design/schematic.toml $$bench --corner $$corner --samples 0 --out $(SCHEMATIC_RUNS)/$$bench.$$corner \
	      > $(SCHEMATIC_LOGS)/$$bench.$$corner.log 2>&1 || status=1; \
	    grep -E "^$$bench $$corner:|^row .*missed" $(SCHEMATIC_LOGS)/$$bench.$$corner.log | tee -a build/schematic.txt; \
	  done; \
	done; \
	for bench in sp power; do \
	  signoff sim design/schematic.toml $$bench --corner typical --samples 30 -j 2 --out $(SCHEMATIC_RUNS)/$$bench.mismatch \
	    > $(SCHEMATIC_LOGS)/$$bench.mismatch.log 2>&1 || status=1; \
	  grep -E "^row " $(SCHEMATIC_LOGS)/$$bench.mismatch.log | tee -a build/schematic.txt; \
	done; \
	signoff sim design/schematic.toml pd --corner fast_hot --samples 0 --out $(SCHEMATIC_RUNS)/pd.fast_hot \
	  > $(SCHEMATIC_LOGS)/pd.fast_hot.log 2>&1 || status=1; \
	grep -E "^pd fast_hot:|^row " $(SCHEMATIC_LOGS)/pd.fast_hot.log | tee -a build/schematic.txt; \
	exit $$status

datasheet: $(PYTHON)
	python3 doc/plots.py --run $(RUN) --commit $(COMMIT) \
	  $(if $(strip $(SCHEMATIC)),--schematic $(SCHEMATIC)) \
	  $(if $(strip $(MODEL)),--model $(MODEL)) \
	  $(if $(strip $(LINEARITY)),--linearity $(LINEARITY))

cases: $(PYTHON)
	python3 tests/cases/make_cases.py

fingers:
	python3 ip/fingers.py $$(grep -l '^\* fingers ' ip/*.sp bench/*.sp)

clean:
	rm -rf build .pytest_cache
