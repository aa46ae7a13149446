# gm/ID tables from ngspice sweeps

GMID_DIR := build/gmid
GMID_STAMP := $(GMID_DIR)/.done

.PHONY: gmid
gmid: $(GMID_STAMP)

$(GMID_STAMP): tools/gmid.py mk/gmid.mk
	@mkdir -p $(GMID_DIR)
	rm -f $@
	python3 tools/gmid.py --out $(GMID_DIR)
	touch $@
