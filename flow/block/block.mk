# Makefile fragment for the udsel_demo block (include it from the top Makefile:
#   include flow/block/block.mk
# ). `make block` builds missing cells, runs OpenROAD, merges the GDS and runs DRC, LVS and STA;
# results in build/block/ (summary.json, udsel_demo.gds, drc/, lvs/, sta_*.rpt).
.PHONY: block block-clean
BLOCK_JOBS ?= 2

block: venv
	PDK=ihp-sg13g2 $(PY) -m udsel.flow.block --jobs $(BLOCK_JOBS)

block-clean:
	rm -rf build/block
