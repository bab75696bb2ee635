# initio-lna build, benches and tests

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lna_core lna_bias lna_gbias lna_match lna_load lna_buf
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac sp noise tran startup neut

.PHONY: all netlist review gain $(filter-out ac,$(BENCHES)) test check clean

# main job: netlists, then every bench at the typical corner
all: netlist
	tclsh scripts/results.tcl $(BENCHES)

# netlist each leaf schematic as a subcircuit
netlist: $(NETLISTS)

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*" >&2; exit 1; }

# design sweeps at tt, recorded whether they pass or fail
SWEEPS := drain_shunt neut_sweep s12_sweep gate_resistance cm_kick
review: netlist
	@mkdir -p docs/runs
	@{ echo "# Design sweeps (schematic)"; echo; \
	   echo "Written by make review from sweeps/design.toml; do not edit."; echo; \
	   tclsh scripts/results.tcl --config sweeps/design.toml $(SWEEPS); \
	   status=$$?; echo; echo "results.tcl exit status: $$status"; echo; \
	   tclsh scripts/results.tcl --config sweeps/design.toml --at vdd=1.62,1.8,1.98 replica_ratio; \
	   status=$$?; echo; echo "results.tcl exit status: $$status"; echo; \
	   tclsh scripts/results.tcl --config sweeps/design.toml --corner ff_cold_mim_high sp; \
	   status=$$?; echo; echo "results.tcl exit status: $$status"; } > docs/runs/review-tt.md
	@cat docs/runs/review-tt.md

# one bench at the typical corner
gain: netlist
	signoff sim signoff/lna.toml ac --corner tt

sp noise tran startup neut: netlist
	signoff sim signoff/lna.toml $@ --corner tt

# project tests, then the whole sign-off on each configuration
test: netlist
	tclsh tests/run.tcl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending items:"; cat signoff/pending

clean:
	rm -rf build
