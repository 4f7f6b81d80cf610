PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

BENCHES := $(patsubst benches/%.sch,build/benches/%.spice,$(wildcard benches/*.sch))
CONFIGS := ota_sky130

.PHONY: all netlists layouts install demo test pytest signoff pending clean

all: netlists layouts

netlists: build/sky130/sym_cascode_ota.spice $(BENCHES)

layouts: build/sky130/sym_cascode_ota.gds

build/sky130/sym_cascode_ota.spice: xschem/sky130/sym_cascode_ota.sch xschem/sky130/sym_cascode_ota.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(<D) && $(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $(<F) > /dev/null
	@grep -q '^\*\*\.subckt sym_cascode_ota VDD VSS INP INN OUT IBIAS' $@ || { echo "netlist $@ lacks its ports"; exit 1; }

build/benches/%.spice: benches/%.sch xschem/sky130/sym_cascode_ota.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd benches && $(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $(<F) > /dev/null
	@test -s $@

build/sky130/sym_cascode_ota.gds: layout/sky130/sym_cascode_ota.tcl build/sky130/sym_cascode_ota.spice
	@mkdir -p $(@D)
	cd $(@D) && NETLIST=$(CURDIR)/build/sky130/sym_cascode_ota.spice GDS_OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic_layout.log 2>&1 \
	  || { tail -20 magic_layout.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 $(@D)/magic_layout.log; exit 1; }

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

demo: install netlists
	$(PYTHON) -m pongm demo

pytest: install netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layouts
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run signoff/$$config.toml"; \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
