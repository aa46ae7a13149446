# Python packages that the measurements, plots, tests and layout import

PYTHON_PACKAGES := pytest matplotlib gdstk

.PHONY: python-packages
python-packages:
	@$(PYTHON) -c "import pytest, matplotlib, gdstk" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
