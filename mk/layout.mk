# Drawn core: GDS of the power stage, level shifter and rail, and a PNG of each

LAYOUT_CELLS := escli_power_stage escli_level_shifter escli_sample_shifter escli_rail

.PHONY: layout
layout: python-packages
	@$(PYTHON) -c "import gdstk" 2>/dev/null || { \
		echo "make layout: the Python package gdstk is missing (python3 -m pip install gdstk)" >&2; \
		exit 1; }
	$(PYTHON) tools/layout_core.py --out build/gds --png doc $(LAYOUT_CELLS)
