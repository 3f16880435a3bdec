# Homrex build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl test channel clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem needs a config folder under HOME, and one undo store per run
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $(@F) $< >/dev/null
	@test -s $@

rtl: build/rtl/controller_cosim.vvp

# Icarus image that ngspice loads through d_cosim
build/rtl/controller_cosim.vvp: rtl/controller.sv rtl/controller_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s controller_cosim -o $@ $^

clean:
	rm -rf build

# the project's test command: measurement scripts, then every sign-off configuration
test: netlist rtl
	tclsh tests/all.tcl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the channel at typical, with its figures
channel: netlist rtl
	signoff sim signoff/homrex.toml channel --corner tt
