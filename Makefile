# Jorvane: one target a job. `make lock` is the main job (the whole loop at tt), `make test` the tests.
SIGNOFF ?= signoff
CONFIG  := signoff/pll.toml
PYTHON  ?= python3

.PHONY: lock test sizing loop-dev loop-halfstep checks clean

# The whole transistor loop at the typical corner, and its lock-transient plot (docs/lock_tt.png).
lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	cp build/signoff/pll-1x.sim.loop/spec/loop/tt/lock.png docs/lock_tt.png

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

# The block designers' check decks at tt (plain ngspice, run from the project's root): make check-pfd, ...
CHECKS := $(patsubst benches/%.sp,check-%,$(wildcard benches/*_check*.sp))
checks: $(CHECKS)
check-%: benches/%.sp
	mkdir -p build/check
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$$PDK_ROOT" > build/check/.spiceinit
	SPICE_USERINIT_DIR=build/check ngspice -b $< | tee build/check/$*.log | grep -E '^[a-z_0-9]+ += ' || true
	! grep -Eqi '^(error|fatal)|aborted|timestep too small' build/check/$*.log

clean:
	rm -rf build
