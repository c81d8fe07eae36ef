# Jorvane: one target a job. `make lock` is the main job (the whole loop at tt), `make test` the tests.
SIGNOFF ?= signoff
CONFIG  := signoff/pll.toml
PYTHON  ?= python3

.PHONY: lock test sizing loop-dev loop-halfstep clean

# The whole transistor loop at the typical corner, and its lock-transient plot (docs/lock_tt.png).
lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	cp build/signoff/pll-1x/spec/loop/tt/lock.png docs/lock_tt.png

# The tests: the pending list, then every sign-off check at every corner; signoff's last line is the verdict.
test:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending
	@echo
	$(SIGNOFF) run $(CONFIG)

# The sizing tables that the netlists' comments cite (sizing/*.csv, generated).
sizing:
	$(PYTHON) sizing/sweep.py

# The loop at tt outside signoff, with behavioural stand-ins where asked: make loop-dev STANDIN=vco,bias
loop-dev:
	$(PYTHON) benches/loop.py loop --dev --standin "$(STANDIN)"

# The loop at tt with the maximum time step halved (4 ps -> 2 ps), to show the lock figure does not move.
loop-halfstep:
	LOOP_MAX_STEP_PS=2 $(PYTHON) benches/loop.py loop --dev --out build/loop-halfstep

clean:
	rm -rf build
