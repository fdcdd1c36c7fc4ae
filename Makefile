XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CORNERS := tt ss ff

.PHONY: all netlist models typ trim solver test
all: netlist models

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< >/dev/null
	@test -s $@

models: $(CORNERS:%=build/models/%.spice)

build/models/%.spice: tools/models.tcl
	@mkdir -p build/models
	tclsh tools/models.tcl $* > $@

# the whole macro at tt: trim, then the packet bench's figures
typ: netlist
	tclsh tools/standalone.tcl tt benches/packet.tcl

# the product trim search at tt: the pass table and the code
trim: netlist
	tclsh tools/standalone.tcl tt trim/trim.tcl ngspice

# the packet bench and its trim at the benches' solver settings and at reltol 1e-4 at a
# quarter of the step, outside CI
solver: netlist models
	tclsh tools/solver.tcl tt

# what CI runs
test: netlist models
	tclsh tests/all.tcl
	signoff run signoff/sauna.toml 2>&1 | tee build/signoff.log
	@echo "pending (signoff/pending):"; cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off did not pass or stand open"; exit 1; }
