# ISETWIN: sign-off, tests and longer sweeps

PYTHON  ?= python3
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all signoff test venv build sim-% clean plots blocks logic

all: signoff

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q numpy scipy matplotlib pytest cocotb==2.1.0
	$(VENV)/bin/pip install -q --no-deps -e .
	touch $@

build: venv

test: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: build
	signoff run signoff/isetwin.toml

# one bench at one corner while designing, e.g. make sim-lock CORNER=tt
CORNER ?= tt
sim-%: build
	signoff sim signoff/isetwin.toml $* --corner $(CORNER)

clean:
	rm -rf build

# datasheet plots from the tt runs of the vco and lock benches
plots: build
	signoff sim signoff/isetwin.toml vco --corner tt
	signoff sim signoff/isetwin.toml lock --corner tt
	python3 -m isetwin.plots build/signoff

# block benches at one corner, outside the sign-off run; the datasheet records their figures
blocks: build
	rm -f build/blocks.log
	for bench in lock_behavioural pump pfd offset divider outbuf; do \
	  signoff sim benches/blocks.toml $$bench --corner $(CORNER) >> build/blocks.log 2>&1 || exit 1; \
	done
	cat build/blocks.log

# logic bench outside signoff: cocotb cases around the loop model, and the Icarus reset test
logic: build
	python3 -m benches.logic

# fit files of every corner from the model bench's characterisation, committed for the logic bench
# flip latency over eight phases, both flops and both directions on a short deck; the switchover
# bench's whole-IP flips go at the worst phases it finds, which the datasheet records
.PHONY: flip
flip: build
	signoff sim benches/blocks.toml flip --corner $(CORNER)

# the mux bench with its close-ups through both coincidences, 0.5 ps apart over both polarities
.PHONY: mux-close
mux-close: build
	signoff sim benches/blocks.toml mux_close --corner $(CORNER)

.PHONY: fits
FIT_CORNERS ?= tt slow fast
fits: build
	mkdir -p isetwin/fits
	# signoff sim fails on any row it cannot judge (jitter at tt and fast), so the fit file decides
	for corner in $(FIT_CORNERS); do \
	  signoff sim signoff/isetwin.toml model --corner $$corner; \
	  cp build/signoff/isetwin.sim.model/spec/model/$$corner/command.log build/fits-$$corner.log; \
	  cp build/signoff/isetwin.sim.model/spec/model/$$corner/fit.json isetwin/fits/$$corner.json || exit 1; \
	  if [ $$corner = slow ]; then cp build/signoff/isetwin.sim.model/spec/model/slow/jitter_slow.png doc/plots/ || exit 1; fi; \
	done
	python3 -m isetwin.model isetwin/fits/tt.json isetwin/fits/slow.json isetwin/fits/fast.json
