# caiq: the typical loop by default, every test and sign-off with `make test`
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_TT := build/signoff/caiq.sim.loop/spec/loop/tt

.PHONY: all loop lock-plot test unit signoff tuning noise qstart blocks crossings clean

all: loop

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# signoff sim exits 1 on a missed or unmeasured row as well as on a failed run, so the
# run's own last figure decides whether the simulations finished, and the rows are
# then counted from signoff's own lines
loop: $(VENV)/ready
	mkdir -p build
	signoff sim signoff/caiq.toml loop --corner tt > build/loop_tt.log 2>&1; echo $$? > build/loop_tt.status
	cat build/loop_tt.log
	@grep -q '^settled_error_ps = ' $(LOOP_TT)/command.log || { echo "the loop bench did not finish (build/loop_tt.log)"; exit 1; }
	@echo "rows met at tt: $$(sed -n 's/^row \([a-z_]*\), met.*/\1/p' build/loop_tt.log | tr '\n' ' ')"
	@echo "rows missed at tt: $$(sed -n 's/^row \([a-z_]*\), missed.*/\1/p' build/loop_tt.log | tr '\n' ' ')"
	@echo "rows not measured at tt: $$(grep '^row ' build/loop_tt.log | grep -v ', met\|, missed' | sed 's/^row \([a-z_]*\).*/\1/' | tr '\n' ' ')"
	@echo "every simulation of the loop bench finished (signoff sim status $$(cat build/loop_tt.status), 1 where a row above is missed or not measured)"
	$(PYTHON) benches/plot_lock.py $(LOOP_TT) build/lock_transient.png

# the committed plot changes only on purpose, from a fresh loop run
lock-plot: loop
	cp build/lock_transient.png doc/lock_transient.png

tuning: $(VENV)/ready
	signoff sim signoff/caiq.toml vco --corner tt
	$(PYTHON) benches/plot_tuning.py build/signoff/caiq.sim.vco/spec/vco/tt doc/tuning.png

noise: $(VENV)/ready
	signoff sim signoff/caiq.toml noise --corner slow
	$(PYTHON) benches/plot_noise.py build/signoff/caiq.sim.noise/spec/noise/slow doc/phase_noise.png

# start-up sequence sweep, 18 oscillator runs a corner; longer than CI's aim, so its
# results are recorded in doc/datasheet.rst
qstart:
	for corner in tt slow fast; do signoff sim signoff/caiq.toml qstart --corner $$corner --out build/signoff/qstart_$$corner || exit 1; done

# the block benches that no row of the limits uses, at every corner, outside CI; every
# log is printed, a failed run stops the target, and the figures are recorded in
# README.md's table of results
BLOCK_BENCHES := pfd pump divider qbuf
blocks:
	mkdir -p build
	for corner in tt slow fast; do \
	    signoff sim signoff/caiq.toml $(BLOCK_BENCHES) --corner $$corner -j 4 \
	        --out build/signoff/blocks_$$corner > build/blocks_$$corner.log 2>&1; \
	    status=$$?; cat build/blocks_$$corner.log; [ $$status -eq 0 ] || exit 1; \
	done

# each block's shortest bench at the crossings of benches/crossings.toml, once, outside
# CI; neither a missed row nor a failed run stops the sweep, every log is printed, and
# the figures are recorded in doc/datasheet.rst
CROSSINGS := slow_cold fast_hot_low fast_passives_high slow_passives_low
CROSSING_BENCHES := pfd pump offset divider qbuf vco start
crossings:
	mkdir -p build
	for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 4 \
	        --out build/signoff/crossings_$$corner > build/crossings_$$corner.log 2>&1; \
	    cat build/crossings_$$corner.log; \
	done

unit: $(VENV)/ready
	$(PYTHON) -m unittest discover -s tests

signoff:
	bash benches/signoff_all.sh $(CONFIGS)

test: unit signoff

clean:
	rm -rf build
