# ------------------------------------------------------------------------------------------
# Makefile
# Simulation, layout and sign-off targets of bugle-mdac
# ------------------------------------------------------------------------------------------

CONFIG  := signoff/mdac.toml
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3

# Drawn blocks: layout/BLOCK.tcl draws the subcircuit of cells/BLOCK.sp into build/layout/BLOCK.gds,
# and the stage benches simulate each extracted.
DRAWN      := $(sort $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))))
GDS        := build/layout/ota.gds
GDS_ALL    := $(DRAWN:%=build/layout/%.gds)
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

# The specification's corners; the make names slow, typ and fast map onto three of them.
CORNERS_ALL := tt ss_cold ss_hot ff_cold ff_hot
corner_slow := ss_cold
corner_typ  := tt
corner_fast := ff_hot

# Benches of the transistor rows and own benches.
ROW_BENCHES := opamp_ol loop residue supply
OWN_BENCHES := settle threshold_edge p1_loop switch_ron doublet startup phasegen_t cmp_t case2_release

.PHONY: typ corners mc test pytest signoff layout pex model datasheet plots datasheet-commit help

help:
	@echo "make typ                      the whole stage on transistors at tt (residue, opamp_ol, loop, supply)"
	@echo "make corners                  every bench at ss_cold, ss_hot, ff_cold, ff_hot"
	@echo "make mc VDD=1.08 CORNER=slow  30 fixed-seed mismatch samples (CORNER: slow, typ or fast)"
	@echo "make layout                   every drawn block's GDS from layout/BLOCK.tcl into build/layout"
	@echo "make pex                      layout, extraction and the core's opamp_ol bench"
	@echo "make test                     pytest, layout, signoff run on each drawn block's configuration and $(CONFIG), datasheet"
	@echo "make model                    the model bench at tt, then its long records into doc/model_records.md"
	@echo "make datasheet RUN=\"...\"      plots and build/doc/datasheet.md from build/signoff, naming the run"
	@echo "                              (PLOTS=\"...\" for some plots only; make datasheet-commit copies to doc/)"

typ: $(GDS_ALL)
	@for b in residue opamp_ol loop supply; do \
	  echo "== $$b at tt"; $(SIM) $$b --corner tt || exit 1; done

corners: $(GDS_ALL)
	@for c in ss_cold ss_hot ff_cold ff_hot; do for b in $(ROW_BENCHES) $(OWN_BENCHES); do \
	  echo "== $$b at $$c"; $(SIM) $$b --corner $$c || exit 1; done; done

VDD    ?= 1.08
CORNER ?= slow
mc: $(GDS_ALL)
	@case "$(CORNER)" in slow|typ|fast) ;; \
	  *) echo "make mc: unknown CORNER '$(CORNER)'; valid: slow (ss_cold), typ (tt), fast (ff_hot)"; exit 2;; esac
	@$(PYTHON) -c "import sys; v = float('$(VDD)'); sys.exit(0 if 1.08 <= v <= 1.32 else 1)" 2>/dev/null || \
	  { echo "make mc: VDD '$(VDD)' is outside the specification's 1.08 to 1.32 V; give a value in that range"; exit 2; }
	$(SIM) mc --corner $(corner_$(CORNER)) --samples 30 --at vdd=$(VDD)

test: pytest layout signoff datasheet

pytest:
	$(PYTHON) -m pytest -q tests

# Every drawn block's configuration, then the stage's; all run, whatever one's verdict.
BLOCK_CONFIGS := $(wildcard $(DRAWN:%=signoff/%.toml))
signoff:
	@rc=0; for c in $(BLOCK_CONFIGS) $(CONFIG); do signoff run $$c || rc=1; done; exit $$rc

# Each block's GDS, with the rppd blocking layer that Magic leaves out. A failed step leaves no
# GDS, so that the next run draws the block again.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py cells/%.sp
	mkdir -p build/layout && rm -f build/layout/$*_magic.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*_magic.log 2>&1 < /dev/null
	@! grep -i 'error' build/layout/$*_magic.log
	$(KLAYOUT_PY) layout/extblock.py build/layout/$*_magic.gds $@ || { rm -f $@; exit 1; }

# make layout draws every block even when its GDS looks current, because the planted layout
# faults patch the scripts and rebuild through them.
layout:
	@for b in $(DRAWN); do $(MAKE) --no-print-directory -B build/layout/$$b.gds || exit 1; done

# Extraction, the core's bench and the stage's residue on the extracted core
pex: $(GDS_ALL)
	signoff extract signoff/ota.toml ota
	signoff sim signoff/ota.toml opamp_ol --corner tt
	$(SIM) residue --corner tt

# Model records: the model bench at tt, then the long records from its parameters
MODEL_RUN := build/signoff/mdac.sim.model/spec/model/tt
model: $(GDS_ALL)
	$(SIM) model --corner tt
	$(PYTHON) tools/model_records.py $(MODEL_RUN)/model_params.json \
	  "the model bench at tt of commit $(shell git describe --always --dirty) (make model)" doc/model_records.md

# Datasheet from build/signoff
# RUN names the run that made build/signoff, and every plot and the datasheet carry it. A plot
# whose input is missing stops the target; PLOTS can name the plots to make instead of all.
RUN   ?= the sign-off run in build/signoff of this clone at commit $(shell git describe --always --dirty)
PLOTS ?= residue_transfer residue_error loop_gain settle_step mismatch model_spectrum layout

SIGNED := build/signoff/mdac/report.json $(patsubst signoff/%.toml,build/signoff/%/report.json,$(BLOCK_CONFIGS))
$(SIGNED):
	$(MAKE) layout signoff

plots: $(SIGNED)
	rm -rf build/doc && mkdir -p build/doc
	$(PYTHON) tools/plots.py build/signoff build/doc --run "$(RUN)" --plots "$(PLOTS)"

datasheet: plots
	$(PYTHON) tools/datasheet.py build/signoff doc/datasheet.in.md build/doc/datasheet.md --run "$(RUN)"

# The layout picture already lives in doc/.
datasheet-commit: datasheet
	cp build/doc/datasheet.md doc/
	for f in build/doc/*.png; do [ "$$(basename $$f)" = ota_layout.png ] || cp $$f doc/; done
