# bugle-mdac: make typ | corners | mc VDD=1.08 CORNER=slow | test   (layout, pex, model and
# datasheet come later and stop with a message). Every simulation goes through signoff, which
# supplies the kit's models and the cells listed in signoff/mdac.toml.

CONFIG  := signoff/mdac.toml
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3

# The specification's corners; the make names slow, typ and fast map onto three of them.
CORNERS_ALL := tt ss_cold ss_hot ff_cold ff_hot
corner_slow := ss_cold
corner_typ  := tt
corner_fast := ff_hot

# Benches of the transistor rows and own benches.
ROW_BENCHES := opamp_ol loop residue supply
OWN_BENCHES := settle threshold_edge p1_loop switch_ron

.PHONY: typ corners mc test pytest signoff layout pex model datasheet help

help:
	@echo "make typ                      the whole stage on transistors at tt (residue, opamp_ol, loop, supply)"
	@echo "make corners                  every bench at ss_cold, ss_hot, ff_cold, ff_hot"
	@echo "make mc VDD=1.08 CORNER=slow  30 fixed-seed mismatch samples (CORNER: slow, typ or fast)"
	@echo "make test                     pytest, then signoff run $(CONFIG)"

typ:
	@for b in residue opamp_ol loop supply; do \
	  echo "== $$b at tt"; $(SIM) $$b --corner tt || exit 1; done

corners:
	@for c in ss_cold ss_hot ff_cold ff_hot; do for b in $(ROW_BENCHES) $(OWN_BENCHES); do \
	  echo "== $$b at $$c"; $(SIM) $$b --corner $$c || exit 1; done; done

VDD    ?= 1.08
CORNER ?= slow
mc:
	@case "$(CORNER)" in slow|typ|fast) ;; \
	  *) echo "make mc: unknown CORNER '$(CORNER)'; valid: slow (ss_cold), typ (tt), fast (ff_hot)"; exit 2;; esac
	@$(PYTHON) -c "import sys; v = float('$(VDD)'); sys.exit(0 if 1.08 <= v <= 1.32 else 1)" 2>/dev/null || \
	  { echo "make mc: VDD '$(VDD)' is outside the specification's 1.08 to 1.32 V; give a value in that range"; exit 2; }
	$(SIM) mc --corner $(corner_$(CORNER)) --samples 30 --at vdd=$(VDD)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

layout pex model datasheet:
	@echo "make $@: not built yet (the op-amp core's layout, its extraction, the Python model and the datasheet are later work; see signoff/pending)"; exit 1
