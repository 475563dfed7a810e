PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(CURDIR)/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home
LEAVES := lahra_detector lahra_bbamp lahra_fbbias lahra_decoder lahra_lshift
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/lahra_rx.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BURST_RUN := build/signoff/lahra.sim.burst/spec/burst/tt_pin_dbm_-48.0

LAYOUT := build/layout/lahra_detector.mag

.PHONY: all netlists layout plot burst test unit signoff clean
all: burst

netlists: $(NETLISTS)

# xschem wants a writable home; undo in memory keeps parallel runs apart
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*" >&2; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$*: a symbol is missing" >&2; exit 1; }

build/netlist/lahra_rx.spice: $(LEAVES:%=xschem/%.sch) $(LEAVES:%=xschem/%.sym)

layout: $(LAYOUT)

# magic writes the generated device cells next to the top cells
$(LAYOUT): layout/lahra_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lahra_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log >&2; exit 1; }
	@grep -E '^lahra_[a-z]+: ' build/layout/magic.log
	@test -f $@

plot: $(LAYOUT)
	PLOT_GDS="$(LAYOUT:.mag=.gds)" klayout -zz -r layout/plot.py -rd out=doc/layout.png

burst: netlists
	signoff sim signoff/lahra.toml burst --corner tt --at pin_dbm=-48
	python3 benches/burst_measure.py --decoded $(BURST_RUN)/burst.dat --vdd 0.6 --vlogic 1.8

unit:
	python3 -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists layout unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
