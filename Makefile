# Wideband active balun
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
export PDK_ROOT PDK

LEAVES := bias_gen rf_input cg_gate balun_core ac_couple follower mixer_pair mixer_quad
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/trim_reg.spice
BENCHES := sparam ac noise p1db power tran startup wake model supply package trim trim_monotonic trim_write logic reset flow
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout rtl benches test signoff check sweeps crossings datasheet noise-temperature flow clean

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

# Synthesise the trim register on the kit's cells for the transistor benches
build/netlist/trim_reg.spice: rtl/trim_reg.sv scripts/trim_reg_netlist.py
	@mkdir -p build/netlist
	@$(PYTHON) scripts/trim_reg_netlist.py rtl/trim_reg.sv $@

# Draw the core and the mixer leaves with the PDK's device generators in batch Magic
LAYOUTS := balun_core mixer_pair mixer_quad
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@echo "layout $*"
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/$*.tcl $@ > build/layout/$*.log 2>&1 </dev/null \
		|| { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no layout for $*"; exit 1; }

# Compile the trim register for the benches that run it in ngspice through d_cosim
rtl: build/rtl/trim_reg.vvp

build/rtl/trim_reg.vvp: rtl/trim_reg.sv
	@mkdir -p build/rtl
	@echo "iverilog trim_reg"
	@iverilog -g2012 -o $@ $<

# Run every bench at the typical corner and print its figures
benches: netlist rtl
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/balun.toml $$bench --corner tt || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout rtl
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: netlist layout rtl test signoff

clean:
	rm -rf build

# Place and route trim_reg with the stock ORFS flow, outputs under build/flow
flow:
	$(PYTHON) flow/run.py

# Write the results and plots of the README and the datasheet from the last make check; the
# area table reads the leaf netlists too
RUN ?= make check on this checkout
datasheet: netlist
	$(PYTHON) doc/datasheet.py "$(RUN)" signoff/balun.toml build/signoff/balun signoff/balun_core.toml build/signoff/balun_core signoff/mixer_pair.toml build/signoff/mixer_pair signoff/mixer_quad.toml build/signoff/mixer_quad signoff/receiver.toml build/signoff/receiver
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} doc/plot_layout.py

# Record the design sweeps outside sign-off. The deck alters the schematic's Cc instance, which
# an extracted core does not have, so the sweep runs on the schematic of balun_core.
sweeps: netlist
	@mkdir -p doc/runs
	signoff sim sweeps/balun_sweeps.toml cc_sweep --corner tt
	@{ echo "# Cc sweep at tt with the ac bench on the schematic of balun_core, written by make sweeps on commit $$(git rev-parse --short HEAD)"; \
	   echo "# Run: signoff sim sweeps/balun_sweeps.toml cc_sweep --corner tt"; \
	   cat build/signoff/balun_sweeps.sim.cc_sweep/spec/cc_sweep/tt/post.log; } > doc/runs/cc_sweep_tt.txt

# Noise figure at 1 GHz from -40 to 85 C at tt and ss on 1.62 and 1.8 V, with the core
# extracted as in sign-off; a failed run is written to the record and fails the target
noise-temperature: netlist layout
	$(PYTHON) scripts/noise_temperature.py

# Crossing corners outside sign-off, one run at a time, with the core extracted. P1dB and the
# pair's margin at the LO zero crossing are held at 1.62 V only, and the pair's signal current is
# worst there. The headroom bench reads device operating points, which need the schematic's device
# names; a capacitance-only extraction leaves the operating point as it is. The lo_crossing bench
# reads probe copies of the pair devices of its own, so it runs on the configured netlists.
CROSSINGS_LOW := ss_cold_1v62 ff_hot_1v62 ss_lowrc_cold_1v62 ss_lowrc_hot_1v62 ff_highrc_cold_1v62 ff_highrc_hot_1v62
CROSSINGS_HIGH := ss_cold_1v98 ss_lowrc_cold_1v98 ss_lowrc_hot_1v98 ff_highrc_cold_1v98 ff_highrc_hot_1v98
CROSSING_BENCHES := sparam ac noise power startup headroom cg model
CROSSINGS_RECORD := build/crossings.txt

# signoff sim exits non-zero on a missed row as on a failed run, so every run's status is
# recorded and the target fails once the record is written
crossings: netlist layout
	@mkdir -p doc/runs
	@{ echo "# Crossing corners of sweeps/balun_crossings.toml, written by make crossings"; \
	   echo "# Each run is signoff sim sweeps/balun_crossings.toml BENCH --corner CORNER (headroom with --schematic), with its output as printed"; } > $(CROSSINGS_RECORD)
	@failed=0; \
	for corner in $(CROSSINGS_LOW) $(CROSSINGS_HIGH); do \
		benches="$(CROSSING_BENCHES)"; \
		case " $(CROSSINGS_LOW) " in *" $$corner "*) benches="$$benches p1db tran lo_crossing";; esac; \
		for bench in $$benches; do \
			echo "== $$bench at $$corner" | tee -a $(CROSSINGS_RECORD); \
			view=""; case $$bench in headroom) view=--schematic;; esac; \
			if signoff sim sweeps/balun_crossings.toml $$bench --corner $$corner $$view >> $(CROSSINGS_RECORD) 2>&1; then \
				echo "exit 0" >> $(CROSSINGS_RECORD); \
			else \
				status=$$?; failed=$$((failed + 1)); \
				echo "exit $$status" | tee -a $(CROSSINGS_RECORD); \
				find build/signoff/balun_crossings.sim.$$bench -name post.log -exec sh -c 'echo "post.log:"; cat "$$1"' sh {} \; >> $(CROSSINGS_RECORD); \
			fi; \
		done; \
	done; \
	echo "# $$failed runs exited non-zero" >> $(CROSSINGS_RECORD); \
	cp $(CROSSINGS_RECORD) doc/runs/crossings.txt; \
	echo "$$failed runs exited non-zero; record in doc/runs/crossings.txt"; \
	test $$failed -eq 0
