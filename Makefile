PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEMRC_SG13G2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_FLAGS := -q -x -n -s --tcl 'set undo_type memory'
XSCHEM := xschem $(XSCHEM_FLAGS) --rcfile $(XSCHEMRC)

BENCHES := $(patsubst benches/%.sch,build/benches/%.spice,$(wildcard benches/*.sch))
CONFIGS := ota_sky130 ota_sg13g2

.PHONY: schematic-sg13g2 all netlists layouts install demo size test pytest signoff pending clean hand lut fit thesis mismatch check-prediction check-prediction-gm yield yield-schematic weights

all: netlists layouts

netlists: build/sky130/sym_cascode_ota.spice build/sky130/sym_cascode_ota.subckt.spice \
  build/sg13g2/sym_cascode_ota.spice build/sg13g2/sym_cascode_ota.subckt.spice $(BENCHES)

layouts: build/sky130/sym_cascode_ota.gds

# Each rule removes its old output first, so a failed rebuild leaves nothing stale that passes
build/sky130/sym_cascode_ota.spice: xschem/sky130/sym_cascode_ota.sch xschem/sky130/sym_cascode_ota.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd $(<D) && $(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $(<F) > /dev/null
	@grep -q '^\*\*\.subckt sym_cascode_ota VDD VSS INP INN OUT IBIAS' $@ || { echo "netlist $@ lacks its ports"; exit 1; }

build/sg13g2/sym_cascode_ota.spice: xschem/sg13g2/sym_cascode_ota.sch xschem/sg13g2/sym_cascode_ota.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd $(<D) && xschem $(XSCHEM_FLAGS) --rcfile $(XSCHEMRC_SG13G2) -o $(CURDIR)/$(@D) -N $(@F) $(<F) > /dev/null
	@grep -q '^\*\*\.subckt sym_cascode_ota VDD VSS INP INN OUT IBIAS' $@ || { echo "netlist $@ lacks its ports"; exit 1; }

# The same netlists with the top cell as a plain subcircuit, for decks of our own
build/%/sym_cascode_ota.subckt.spice: build/%/sym_cascode_ota.spice
	@rm -f $@
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@.partial
	@grep -q '^\.subckt sym_cascode_ota ' $@.partial || { echo "$@ lacks its .subckt line"; rm -f $@.partial; exit 1; }
	@mv $@.partial $@

build/benches/%.spice: benches/%.sch xschem/sky130/sym_cascode_ota.sym xschem/sky130/sym_cascode_ota.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd benches && $(XSCHEM) --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem/sky130' -o $(CURDIR)/$(@D) -N $(@F) $(<F) > /dev/null
	@test -s $@

build/sky130/sym_cascode_ota.gds: layout/sky130/sym_cascode_ota.tcl build/sky130/sym_cascode_ota.spice
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && NETLIST=$(CURDIR)/build/sky130/sym_cascode_ota.spice GDS_OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic_layout.log 2>&1 \
	  || { tail -20 magic_layout.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 $(@D)/magic_layout.log; exit 1; }

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# The headline sizing: the thesis's alpha-band Gm at the minimum supply and 99 % yield
SIZE_ARGUMENTS := --kit sky130 --gm 8.8n --vdd 1.62 --yield 0.99

# The demo sizes from the committed records and prints the table; it writes nothing
demo: install
	$(PYTHON) -m pongm size $(SIZE_ARGUMENTS) $(if $(JOBS),--jobs $(JOBS))

# The hand-sized SG13G2 schematic from pongm/topology.py
schematic-sg13g2: install
	$(PYTHON) -m pongm schematic --kit ihp-sg13g2

# Writes the sizes into the schematic and designs/sky130/prediction.json
size: install
	$(PYTHON) -m pongm size $(SIZE_ARGUMENTS) --write $(if $(JOBS),--jobs $(JOBS))

pytest: netlists
	$(PYTHON) -m pytest -q tests

# The sizer's Gm, gain and sigmas at tt and the minimum supply against ngspice on the sized schematic
check-prediction: netlists
	$(PYTHON) -m pongm check-prediction --kit sky130

# Gm alone, which the slope-factor fault runs
check-prediction-gm: netlists
	$(PYTHON) -m pongm check-prediction --kit sky130 --part gm

# 500 mismatch samples of the mc bench at tt, ss and ff at the minimum supply; exits non-zero below 95 %
yield: netlists layouts
	$(PYTHON) -m pongm yield --kit sky130 $(if $(JOBS),--jobs $(JOBS))

# The same on the schematic, for iterating
yield-schematic: netlists
	$(PYTHON) -m pongm yield --kit sky130 --schematic $(if $(JOBS),--jobs $(JOBS))

signoff: netlists layouts
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run signoff/$$config.toml"; \
	  begin=$$(date +%s); \
	  signoff run signoff/$$config.toml || status=1; \
	  echo "== signoff $$config took $$(( $$(date +%s) - begin )) s"; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# Each step is timed; the pending list is printed even when a step fails.
test: install
	@status=0; for step in netlists layouts pytest check-prediction signoff; do \
	  begin=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || status=1; \
	  echo "== $$step took $$(( $$(date +%s) - begin )) s"; \
	  [ $$status = 0 ] || break; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# Every table of both kits; JOBS=n limits the parallel ngspice runs
lut: install
	$(PYTHON) -m pongm lut $(if $(JOBS),--jobs $(JOBS))

# sigma(dVT) and sigma(dbeta/beta) of every device on a W by L grid from the kits' mismatch models; JOBS=n limits the parallel ngspice runs
mismatch: install
	$(PYTHON) -m pongm mismatch $(if $(JOBS),--jobs $(JOBS))

# gm/id of single fingers at weak currents at every corner, the sizer's mismatch weights
weights: install
	$(PYTHON) -m pongm weights --kit sky130 $(if $(JOBS),--jobs $(JOBS))

# Model fit from the full tables of make lut, with its figures
fit: install
	$(PYTHON) -m pip install --quiet -e '.[plot]'
	$(PYTHON) -m pongm fit

thesis: install
	$(PYTHON) -m pongm thesis

clean:
	rm -rf build

hand: build/sky130/sym_cascode_ota.subckt.spice
	ngspice -b doc/hand_sizing.sp 2>&1 | grep -E '^(v|@)'
