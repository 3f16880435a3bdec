# Homrex build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl layout test channel crossed clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem needs a config folder under HOME, and one undo store per run
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $(@F) $< >/dev/null
	@test -s $@

rtl: build/rtl/controller_cosim.vvp

# drawn core: each Magic script writes its block's GDS
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1
	@test -s $@ || { echo "layout: $< wrote no $@, see $(@D)/$*.magic.log" >&2; exit 1; }

# Icarus image that ngspice loads through d_cosim
build/rtl/controller_cosim.vvp: rtl/controller.sv rtl/controller_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s controller_cosim -o $@ $^

clean:
	rm -rf build

# the project's test command: measurement scripts, then every sign-off
# configuration. The configurations run side by side, so the short ones use
# the cores that the channel's long runs leave; each log is printed whole.
test: netlist rtl layout
	tclsh tests/all.tcl
	@mkdir -p build/test
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/test/$$name.log; \
	  test "$$(cat build/test/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# The channel at typical, with its figures. A missed row is printed by
# signoff and is no build error; a run that left no window data is.
CHANNEL_DATA := build/signoff/homrex.sim.channel/spec/channel/tt/windows.dat
channel: netlist rtl
	@rm -f $(CHANNEL_DATA)
	-signoff sim signoff/homrex.toml channel --corner tt
	@test -s $(CHANNEL_DATA) || { echo "channel: the simulation left no window data" >&2; exit 1; }

# Crossed corners, outside CI: each block's shortest bench once, nominal devices, at each
# crossing of signoff/crossed/crossed.toml; logs in build/crossed/
CROSSED_CORNERS := ss_hot_low ff_hot_low ff_cold_high ss_passives_low ff_passives_high
CROSSED_BENCHES := input_loop gain boundary settling buffer_loop comparator comparator_flip drivers
CROSSED_LOGS := $(foreach c,$(CROSSED_CORNERS),$(foreach b,$(CROSSED_BENCHES),build/crossed/$(c).$(b).log))

crossed: $(CROSSED_LOGS)
	@grep -H -E '^row |^[a-z_]+ [a-z_0-9]+: ' $(CROSSED_LOGS)

build/crossed/%.log: netlist rtl
	@mkdir -p $(@D)
	signoff sim signoff/crossed/crossed.toml $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) --samples 0 --out build/crossed/$* > $@ 2>&1 || true
