# Escli build and checks

PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all check test signoff episode model crossings clean

GUIDES := benches/step_guide.spice benches/episode_guide.spice

all: logic gmid $(GUIDES)

include mk/python.mk
include mk/gmid.mk
include mk/logic.mk
include mk/layout.mk
include mk/datasheet.mk

benches/step_guide.spice: tools/step_guide.py
	$(PYTHON) tools/step_guide.py $@

benches/episode_guide.spice: tools/step_guide.py
	$(PYTHON) tools/step_guide.py --episode $@

test: python-packages
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ runs whole; only SIGNOFF PASS is signed off.
signoff: logic layout $(GUIDES)
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: python-packages logic gmid test signoff

# A typical episode and its plot of the reservoir, buffer and inductor current
episode: python-packages logic layout $(GUIDES)
	signoff sim signoff/escli.toml episode --corner tt
	$(PYTHON) -m escli.plot build/signoff/escli.sim.episode/spec/episode/tt/episode.dat doc/episode_tt.png

# The model bench at tt (block runs, one second of harvesting, one transistor episode) and its plot
model: python-packages logic layout $(GUIDES)
	signoff sim signoff/escli.toml model --corner tt --samples 0
	$(PYTHON) -m escli.datasheet model-second build/signoff/escli.sim.model doc/model_second.png

clean:
	rm -rf build

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: logic
	$(PYTHON) tools/crossings.py
