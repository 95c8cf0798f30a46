export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := bootstrap_switch cdac comparator delay_cell bit_clock
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/quanta_sentry.toml
CORNER ?= tt

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist test signoff pending
all: netlist cosim

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch | build/netlist
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the array schematic is generated
xschem/cdac.sch: xschem/gen_cdac.py
	python3 $< $@

# xschem exits without a netlist when HOME has no .xschem folder
build/netlist:
	mkdir -p $@ $(HOME)/.xschem

test: all
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q tests

# one bench at one corner, e.g. make bench BENCH=adc_dc CORNER=tt
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

adc_dc: all
	signoff sim $(CONFIG) adc_dc --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

-include mk/*.mk
