CONFIG := signoff/lna.toml
BENCHES := sp noise power pd function
CORNER ?= typical
CROSSINGS := slow_cold_high fast_hot_low slow_bcs fast_wcs
CROSSING_BENCHES := stage1 bias sp noise power pd

.PHONY: check test layout plot model signoff sim stage1 decoupling gmid recentre trials extracted match ground crossings cases fingers clean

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
	python3 design/match.py

ground: extracted
	python3 design/ground_sweep.py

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

cases:
	python3 tests/cases/make_cases.py

fingers:
	python3 ip/fingers.py $$(grep -l '^\* fingers ' ip/*.sp bench/*.sp)

clean:
	rm -rf build .pytest_cache
