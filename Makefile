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
	@mkdir -p doc/runs
	@{ echo "# Design sweeps (schematic)"; echo; \
	   echo "Written by make review from sweeps/design.toml; do not edit."; echo; \
	   tclsh scripts/results.tcl --config sweeps/design.toml $(SWEEPS); \
	   status=$$?; echo; echo "results.tcl exit status: $$status"; echo; \
	   tclsh scripts/results.tcl --config sweeps/design.toml --at vdd=1.62,1.8,1.98 replica_ratio; \
	   status=$$?; echo; echo "results.tcl exit status: $$status"; echo; \
	   tclsh scripts/results.tcl --config sweeps/design.toml --corner ff_cold_mim_high sp; \
	   status=$$?; echo; echo "results.tcl exit status: $$status"; } > doc/runs/review-tt.md
	@cat doc/runs/review-tt.md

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

# LVS of the drawn core in the kit's KLayout deck, on one thread (review finding L4)
KLAYOUT_LVS := $(PDK_ROOT)/sky130A/libs.tech/klayout/lvs
.PHONY: lvs-klayout

build/lvs/lna_core_klayout.spice: build/lna_core.spice scripts/klayout_netlist.tcl
	@mkdir -p build/lvs
	tclsh scripts/klayout_netlist.tcl $< $@

# run_lvs.py takes its deck from $PDK_ROOT/$PDK and names its outputs after the netlist: run it in
# build/lvs with PDK at the deck. The deck ties no tap to the substrate, so the substrate is named VSS;
# --set_schematic_simplify joins the netlist's parallel devices as the deck joins the layout's.
lvs-klayout: build/lvs/lna_core_klayout.spice build/layout/lna_core.gds
	@test -f $(KLAYOUT_LVS)/run_lvs.py || { echo "lvs-klayout: FAIL, no deck in $(KLAYOUT_LVS)"; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "lvs-klayout: FAIL, PYTHON_EXE is not set"; exit 1; }
	@cd build/lvs && rm -f lna_core_klayout.log lna_core_klayout.lvsdb extracted_netlist_lna_core_klayout.cir && \
	  { PDK=sky130A/libs.tech/klayout/lvs $(PYTHON_EXE) $(KLAYOUT_LVS)/run_lvs.py --design=../layout/lna_core.gds \
	      --net=lna_core_klayout.spice --thr=1 --lvs_sub=VSS --set_schematic_simplify > lna_core_klayout.log 2>&1; \
	    status=$$?; \
	    if [ $$status -eq 0 ] && grep -q 'INFO : Congratulations! Netlists match' lna_core_klayout.log && \
	       grep -qx ' X(lna_core LNA_CORE 1' lna_core_klayout.lvsdb; then \
	      echo "lvs-klayout: PASS, the kit's KLayout deck matches build/layout/lna_core.gds to build/lna_core.spice"; \
	    else \
	      sed -n "s/^ *M([EW] B('\(.*\)'))$$/  \1/p" lna_core_klayout.lvsdb 2>/dev/null | head -20; \
	      echo "  devices left unmatched: $$(grep -c '^   D([0-9]* () 0)$$' lna_core_klayout.lvsdb 2>/dev/null) drawn," \
	        "$$(grep -c '^   D(() [0-9]* 0)$$' lna_core_klayout.lvsdb 2>/dev/null) in the netlist"; \
	      echo "lvs-klayout: FAIL, deck exit status $$status, no match (build/lvs/lna_core_klayout.log, .lvsdb)"; \
	      exit 1; \
	    fi; }
