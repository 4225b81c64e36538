CORNER ?= tt
N ?= 16
NOISE_CHECK ?= 0
RIPPLE ?=
CONFIG := signoff/oshen_tick.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# PYTHON
# Python 3.11 is looked up before build/venv/bin goes on PATH, so the venv is never built from itself.
VENV := build/venv
VENV_STAMP := $(VENV)/requirements.stamp
ifndef PYTHON311
PYTHON311 := $(firstword $(shell command -v python3.11) $(wildcard /root/.pyenv/versions/3.11*/bin/python3.11))
endif
PYTHON := $(VENV)/bin/python3

# signoff starts every bench as "python3 benches/NAME.py", which must find the venv's python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all cell ring ldo pull divider loop ripple restart bracket sweep bias model plant-json model-sizing model-lock logic ring-gds datasheet test check signoff pending venv clean

all: logic-lib

include rtl/rtl.mk

venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	@test -n "$(PYTHON311)" || { echo "missing Python 3.11 (python3.11 on PATH or a pyenv 3.11)" >&2; exit 1; }
	test -x $(PYTHON) || $(PYTHON311) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# BENCHES AT ONE CORNER
cell ring ldo: $(VENV_STAMP)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The pull deck alone; the sign-off run has it inside the loop bench
pull: $(VENV_STAMP)
	signoff sim benches/long.toml pull --corner $(CORNER)

# The whole deck at any corner with the phase-step deck beside it. With RIPPLE set, the ripple
# bench follows at the same corner even when a loop row is missed, so that spur, lock state and
# ripple jitter are all printed; the target then fails with the first non-zero status.
loop: logic-lib $(VENV_STAMP)
	@status=0; \
	N=$(N) LOOP_CORNERS=$(CORNER) signoff sim $(CONFIG) loop --corner $(CORNER) || status=$$?; \
	if [ -n "$(RIPPLE)" ]; then \
	  N=$(N) RIPPLE=$(RIPPLE) signoff sim $(CONFIG) ripple --corner $(CORNER) || { code=$$?; [ $$status -ne 0 ] || status=$$code; }; \
	fi; \
	exit $$status

ripple: $(VENV_STAMP)
	N=$(N) RIPPLE=$(or $(RIPPLE),10m@5meg) signoff sim $(CONFIG) ripple --corner $(CORNER)

# LONG RUNS
# Too long for every landing; their results are recorded in doc/loop.md
restart: logic-lib $(VENV_STAMP)
	signoff sim benches/long.toml restart --corner $(CORNER)

divider: $(VENV_STAMP)
	signoff sim benches/long.toml divider --corner $(CORNER)

bracket: $(VENV_STAMP)
	signoff sim benches/long.toml bracket --corner $(CORNER)

sweep: $(VENV_STAMP)
	signoff sim benches/long.toml sweep --corner $(CORNER)

# PARTS=noise,steps runs some of swing, steps and noise
BIAS_PARTS := swing,steps,noise
bias: $(VENV_STAMP)
	BIAS_PARTS=$(or $(PARTS),$(BIAS_PARTS)) signoff sim benches/long.toml bias --corner $(CORNER)

# LOGIC
# cocotb in Icarus, once, since no analog corner bears on the logic
logic: $(VENV_STAMP)
	signoff sim $(CONFIG) logic --corner tt

# SAMPLED LOOP MODEL
# The model bench sweeps N = 12 to 16 itself, so N is not passed on
MODEL_RUN ?= build/signoff/oshen_tick.sim.model/spec/model
MODEL_RUNS ?= $(MODEL_RUN)/tt $(MODEL_RUN)/ss $(MODEL_RUN)/ff

# NOISE_CHECK=1 adds the transient check of the ring's rate per volt at vbp, which the sign-off run leaves out
model: $(VENV_STAMP)
	N=$(N) NOISE_CHECK=$(NOISE_CHECK) signoff sim $(CONFIG) model --corner $(CORNER)

# Plant parameters for the logic bench, from model bench runs at the three corners
# (signoff sim signoff/oshen_tick.toml model --corner tt,ss,ff -j 2 leaves all three in MODEL_RUN)
plant-json: $(VENV_STAMP)
	$(PYTHON) -m model.export $(MODEL_RUNS)

# Candidate logic constants against the lock rows, from the committed plant parameters (about an hour)
model-sizing: $(VENV_STAMP)
	$(PYTHON) -m model.sizing tests/cases/logic/plant_tt.json tests/cases/logic/plant_ss.json tests/cases/logic/plant_ff.json

# The lock sweep with the logic's own constants on the committed plant files (about a minute on two processes)
model-lock: $(VENV_STAMP)
	$(PYTHON) -m model.sizing --current tests/cases/logic/plant_tt.json tests/cases/logic/plant_ss.json tests/cases/logic/plant_ff.json

# NOT BUILT YET
ring-gds datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

# TESTS AND SIGN-OFF
test: logic-lib rtl-check $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and the open list is printed either way
check: test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff: $(VENV_STAMP)
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
