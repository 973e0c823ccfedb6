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

.PHONY: all netlist benches test signoff check sweeps clean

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

# Run every bench at the typical corner and print its figures
benches: netlist
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/balun.toml $$bench --corner tt || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: netlist test signoff

clean:
	rm -rf build

# Record the design sweeps outside sign-off
sweeps: netlist
	@mkdir -p doc/runs
	signoff sim sweeps/balun_sweeps.toml cc_sweep --corner tt
	@{ echo "# Cc sweep at tt with the ac bench, written by make sweeps"; \
	   cat build/signoff/balun_sweeps.sim.cc_sweep/spec/cc_sweep/tt/post.log; } > doc/runs/cc_sweep_tt.txt
