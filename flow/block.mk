BLOCKS     := celltest
OPENROAD   ?= openroad
BLOCK_DEPS := flow/pnr.tcl flow/def2gds.py tech/template.tcl lef/flsl_sites.lef

.PHONY: block

block: $(BLOCKS:%=$(BUILD)/block/%/6_final.gds)

# One OpenROAD run writes the database, the DEF and the GDS together.
$(BUILD)/block/%/6_final.gds $(BUILD)/block/%/6_final.odb: blocks/%/config.tcl $(BLOCK_DEPS) $(CELLS:%=$(BUILD)/gds/%.gds)
	@mkdir -p $(@D)
	BLOCK=$* PYTHON_EXE=$(PYTHON) $(if $(CORES),CORES=$(CORES)) $(OPENROAD) -exit -no_init flow/pnr.tcl \
		> $(@D)/pnr.log 2>&1 || { tail -20 $(@D)/pnr.log; exit 1; }
	@grep '^figure:' $(@D)/pnr.log

$(foreach block,$(BLOCKS),$(eval $(BUILD)/block/$(block)/6_final.gds $(BUILD)/block/$(block)/6_final.odb: blocks/$(block)/$(block).v))
