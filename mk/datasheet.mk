# Datasheet plots in doc/, each drawn from the folder of a signoff run

RUN ?= build/signoff/escli
SHOT_RUN ?= $(RUN)
MODEL_RUN ?= $(RUN)
DATASHEET_DRAW = $(PYTHON) -m escli.datasheet

DATASHEET_PLOTS := doc/first_shot.png doc/thresholds_mismatch.png doc/efficiency_corners.png \
	doc/model_second.png doc/layout_core.png

# The plots are redrawn every time, because RUN may name a run older than the PNGs.
.PHONY: datasheet-plots $(DATASHEET_PLOTS)
datasheet-plots: $(DATASHEET_PLOTS)

doc/first_shot.png:
	$(DATASHEET_DRAW) first-shot $(SHOT_RUN) $@

doc/thresholds_mismatch.png:
	$(DATASHEET_DRAW) thresholds $(RUN) $@

doc/efficiency_corners.png:
	$(DATASHEET_DRAW) efficiency $(RUN) $@

doc/model_second.png:
	$(DATASHEET_DRAW) model-second $(MODEL_RUN) $@

doc/layout_core.png: layout
	$(DATASHEET_DRAW) layout build/gds $@ $(LAYOUT_CELLS)
