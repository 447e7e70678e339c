CELLS    := flsl_inv_1 flsl_nand2_1 flsl_nor2_1 flsl_aoi21_1 flsl_oai21_1
CIRCUITS := $(CELLS)
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)
BUILD    := build

LAYOUT_DEPS := layout/flsl.tcl layout/route.tcl tech/template.tcl cells/sizing.tcl scripts/circuit.tcl scripts/psd_bands.py scripts/lefclean.tcl

.PHONY: all schematics layout update-lef test clean study
.DELETE_ON_ERROR:

all: schematics layout block

schematics: $(CIRCUITS:%=cells/%.spice)

cells/%.spice: cells/%.tcl cells/sizing.tcl scripts/circuit.tcl scripts/schematic.tcl
	tclsh scripts/schematic.tcl $*

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

# Magic writes the GDS, the raw LEF and the .mag; the pSD bands and the LEF
# clean-up follow in the same rule so that every view comes from one run.
$(BUILD)/gds/%.gds: layout/%.tcl cells/%.tcl $(LAYOUT_DEPS)
	@mkdir -p $(BUILD)/magic $(BUILD)/gds $(BUILD)/lef
	cd $(BUILD)/magic && CELL=$* FLSL_BUILD=$(CURDIR)/$(BUILD) $(MAGIC) -dnull -noconsole \
		-rcfile $(MAGICRC) $(CURDIR)/layout/run.tcl < /dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	$(PYTHON) scripts/psd_bands.py $(CURDIR) $@
	tclsh scripts/lefclean.tcl $(BUILD)/lef/$*.lef $(BUILD)/lef/$*.lef

update-lef: layout
	cp $(CELLS:%=$(BUILD)/lef/%.lef) lef/

test:
	tclsh tests/all.tcl

clean:
	rm -rf $(BUILD)

include flow/block.mk

# Sizing study, outside CI: one ngspice thread and one run folder a job.
STUDY_WORKERS ?= 6
study:
	tclsh study/study.tcl vopt $(STUDY_WORKERS)
	tclsh study/study.tcl widths $(STUDY_WORKERS)
	tclsh study/study.tcl map $(STUDY_WORKERS)
	tclsh study/study.tcl recheck $(STUDY_WORKERS)
