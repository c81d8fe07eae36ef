# Jorvane PLL
SIGNOFF ?= signoff
CONFIG  := signoff/pll.toml
PYTHON  ?= python3
CORNER  ?= tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CORES   := $(shell nproc)

.PHONY: lock lock-plot lock-corners refmon-sweep phase-noise tuning margins margins-table crossings test deps sizing checks heal-check clean

# install the Python packages
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# run the whole transistor loop at tt (the main job)
lock: deps
	$(PYTHON) benches/loop.py whole --corner tt --out build/lock/tt
	$(MAKE) lock-plot

# plot the lock transient of the last whole-loop run at tt, titled with the run that made it
lock-plot: deps
	$(PYTHON) benches/loop.py plot --corner tt --out build/lock/tt doc/lock_tt.png

# run the whole transistor loop at every corner, one core each (make -j5 lock-corners)
lock-corners: $(addprefix lock-,$(CORNERS))
lock-%: deps
	$(PYTHON) benches/loop.py whole --corner $* --out build/lock/$*

# sweep fb's phase against ref at every corner, outside CI (about 17 to 19 CPU-minutes a corner; make -j5 refmon-sweep)
refmon-sweep: $(addprefix refmon-sweep-,$(CORNERS))
refmon-sweep-%: deps
	$(PYTHON) benches/corner.py $* build/refmon-sweep/$* refmon $(PYTHON) benches/refmon.py sweep

# plot the phase noise by source at tt from a run of bench model (a missed row still gives its plot)
phase-noise: deps
	rm -rf build/sim/phase-noise
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/sim/phase-noise
	$(PYTHON) benches/noise.py plot build/sim/phase-noise doc/phase_noise_tt.png

# plot the ring's tuning curves: every band at every corner, nominal devices (about 2 CPU-minutes a corner; make -j5 tuning)
tuning: $(addprefix tuning-,$(CORNERS))
	$(PYTHON) benches/osc.py plot build/tuning doc/tuning.png
tuning-%: deps
	$(PYTHON) benches/corner.py $* build/tuning/$* vco,bias,cp $(PYTHON) benches/osc.py tuning

# sign off every row at doubled wire loads, outside CI, and tabulate the margins at 1x and 2x; the 1x figures come
# from the last signoff run in this folder (make test), named by ONE_X_RUN
ONE_X_RUN ?= signoff run in this folder (make test)
margins: deps
	$(PYTHON) benches/margins.py run --cores $(CORES) --out build/margins
	$(MAKE) margins-table

# the table alone; AGAIN names benches run again at 2x since (make margins-again-BENCH), whose rows replace the run's
AGAIN ?=
margins-table: deps
	$(PYTHON) benches/margins.py table build/signoff/pll-1x/spec/values.csv "$(ONE_X_RUN)" \
	  build/signoff/pll-2x/spec/values.csv "$$(cat build/margins/run.txt)" doc/margins.md \
	  $(foreach b,$(AGAIN),--again build/margins/again-$(b)/signoff/spec/values.csv "$$(cat build/margins/again-$(b)/run.txt)")
margins-again-%: deps
	$(PYTHON) benches/margins.py again $* --cores 5 --out build/margins/again-$*

# run every block's bench at the crossings of the specification's ranges, outside CI, into the datasheet
# (BENCHES="lockwin" runs some benches again after their blocks changed; their rows replace the run's)
CROSSINGS := ff_hot_0v665 ss_cold_kr0.8 ss_hot_kr1.2 ff_cold_kr0.8 ff_hot_kr1.2 ss_cold_kc0.8 ff_hot_kc1.2 tt_cold tt_hot
crossings: $(addprefix crossing-,$(CROSSINGS))
	$(PYTHON) benches/crossings.py table build/crossings doc/datasheet.md
crossing-%: deps
	$(PYTHON) benches/crossings.py run $* --cores 2 $(if $(BENCHES),--benches $(BENCHES))

# run the tests, print the pending list, then sign off every row at every corner
test: deps
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending
	@echo
	$(SIGNOFF) run $(CONFIG) -j $(CORES)

# run one bench at one corner: make sim-osc CORNER=ss_hot
sim-%: deps
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER) --out build/sim/$*-$(CORNER)

# write the sizing tables
sizing: deps
	$(PYTHON) sizing/sweep.py

# run a designer's check deck at tt: make check-pfd_check
CHECKS := $(patsubst benches/check/%.sp,check-%,$(wildcard benches/check/*.sp))
checks: $(CHECKS)
check-%: benches/check/%.sp
	mkdir -p build/check
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$$PDK_ROOT" > build/check/.spiceinit
	SPICE_USERINIT_DIR=build/check ngspice -b $< | tee build/check/$*.log | grep -E '^[a-z_0-9]+ += ' || true
	! grep -Eqi '^(error|fatal)|aborted|timestep too small' build/check/$*.log

# check the prescaler's heal flag at tt with the check deck (the catch of fault_heal_removed)
heal-check: check-div_check_heal
	@if grep -Eq '^heal_flagged = 1$$' build/check/div_check_heal.log; then echo "heal-check: heal flagged"; \
	elif grep -Eq '^heal_flagged = 0$$' build/check/div_check_heal.log; then echo "heal-check: the kick did not raise heal"; exit 1; \
	else echo "heal-check: no heal_flagged figure in build/check/div_check_heal.log"; exit 1; fi

# run the logic's OpenROAD flow up to global routing into build/flow (as CI does), or the full route
.PHONY: flow flow-route
flow:
	$(PYTHON) benches/flow.py build/flow
flow-route:
	$(PYTHON) benches/flow.py --full build/flow-route

clean:
	rm -rf build
