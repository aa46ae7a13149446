# Escli build and checks

PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all check test signoff episode clean

all: logic gmid

include mk/gmid.mk
include mk/logic.mk

test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ runs whole; only SIGNOFF PASS is signed off.
signoff: logic
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: logic gmid test signoff

# A typical episode and its plot of the reservoir, buffer and inductor current
episode: logic
	signoff sim signoff/escli.toml episode --corner tt
	$(PYTHON) -m escli.plot build/signoff/escli.sim.episode/spec/episode/tt/episode.dat doc/episode_tt.png

clean:
	rm -rf build
