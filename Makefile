CONFIG := signoff/lna.toml
BENCHES := sp noise power pd function
CORNER ?= typical

.PHONY: check test signoff sim stage1 decoupling gmid cases fingers clean

check: test signoff

test:
	python3 -m pytest -q tests

signoff:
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

cases:
	python3 tests/cases/make_cases.py

fingers:
	python3 ip/fingers.py $$(grep -l '^\* fingers ' ip/*.sp bench/*.sp)

clean:
	rm -rf build .pytest_cache
