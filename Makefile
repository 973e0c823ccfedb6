# Wideband active balun
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
export PDK_ROOT PDK

LEAVES := bias_gen rf_input cg_gate balun_core ac_couple follower mixer_pair
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BENCHES := sparam ac noise p1db power tran startup
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout benches test signoff check sweeps clean

all: benches

netlist: $(NETLISTS)

# Netlist one leaf at a time, because parallel xschem runs can drop a netlist
.NOTPARALLEL: $(NETLISTS)
build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# Draw the core with the PDK's device generators in batch Magic
layout: build/layout/balun_core.gds

build/layout/balun_core.gds: layout/balun_core.tcl
	@mkdir -p build/layout
	@echo "layout balun_core"
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/balun_core.tcl $@ > build/layout/balun_core.log 2>&1 </dev/null \
		|| { tail -20 build/layout/balun_core.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/balun_core.log; echo "magic wrote no layout"; exit 1; }

# Run every bench at the typical corner and print its figures
benches: netlist
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/balun.toml $$bench --corner tt || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: netlist layout test signoff

clean:
	rm -rf build

# Record the design sweeps outside sign-off
sweeps: netlist
	@mkdir -p doc/runs
	signoff sim sweeps/balun_sweeps.toml cc_sweep --corner tt
	@{ echo "# Cc sweep at tt with the ac bench, written by make sweeps"; \
	   cat build/signoff/balun_sweeps.sim.cc_sweep/spec/cc_sweep/tt/post.log; } > doc/runs/cc_sweep_tt.txt
