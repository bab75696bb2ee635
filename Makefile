# initio-lna build, benches and tests

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# the leaf cells, from the cells line of signoff/lna.cells.toml
CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]$$/\1/p' signoff/lna.cells.toml | tr -d '",')
ifeq ($(strip $(CELLS)),)
$(error signoff/lna.cells.toml lists no cells)
endif
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml %.cells.toml,$(wildcard signoff/*.toml))
BENCHES := ac sp noise tran startup idd loop sinkloop neut off turnon gainchange model

.PHONY: all netlist review neut-centre $(BENCHES) blocker idd-stress test check clean

# main job: netlists, the drawn core and the model's bench, then every bench at the typical corner
all: netlist layout model-bench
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
	@{ echo "# Design sweeps"; echo; \
	   echo "Written by make review from signoff/sweeps/design.toml (schematic) and signoff/sweeps/cross.toml (extracted lna_core); do not edit."; echo; \
	   tclsh scripts/results.tcl --config signoff/sweeps/design.toml $(SWEEPS); \
	   status=$$?; echo; echo "results.tcl exit status: $$status"; echo; \
	   tclsh scripts/results.tcl --config signoff/sweeps/design.toml --at vdd=1.62,1.8,1.98 replica_ratio; \
	   status=$$?; echo; echo "results.tcl exit status: $$status"; echo; \
	   tclsh scripts/results.tcl --config signoff/sweeps/cross.toml --corner ff_cold_mim_high sp; \
	   status=$$?; echo; echo "results.tcl exit status: $$status"; } > doc/runs/review-tt.md
	@cat doc/runs/review-tt.md

# neutralization residual of the extracted core at the corners and the kit's MIM corners
CENTRE_CORNERS := tt ss_hot ss_cold ff_cold tt_mim_low tt_mim_high
neut-centre: netlist layout
	@mkdir -p doc/runs
	@{ echo "# Neutralization of the extracted core"; echo; \
	   echo "Written by make neut-centre from signoff/sweeps/core.toml (the core_neut bench on the extracted lna_core); do not edit."; \
	   for corner in $(CENTRE_CORNERS); do \
	     echo; tclsh scripts/results.tcl --config signoff/sweeps/core.toml --corner $$corner core_neut; \
	     status=$$?; echo; echo "results.tcl exit status at $$corner: $$status"; \
	   done; } > doc/runs/neut-centre.md
	@cat doc/runs/neut-centre.md

# one bench at the typical corner, named after it
ac sp noise tran startup idd loop sinkloop neut off turnon gainchange: netlist layout
	signoff sim signoff/lna.toml $@ --corner tt

# the settled supply current with the drawn sa, sb and sd of lna_core's schematic, which the
# extraction does not carry (diffusion-edge stress)
idd-stress: netlist
	signoff sim signoff/lna.toml idd --corner tt --schematic --samples 0

# device voltages under an out-of-band blocker at ff_cold, BLOCKER_DBM available (a list with commas
# sweeps it); BLOCKER_AT sets the mode, for example "--at step=1" (low gain) or "--at en=0" (off)
BLOCKER_DBM := -15.0
BLOCKER_AT :=
blocker: netlist layout
	signoff sim signoff/lna.toml blocker --corner ff_cold --samples 0 --at pbl_dbm=$(BLOCKER_DBM) $(BLOCKER_AT)

model: netlist layout model-bench
	signoff sim signoff/lna.toml $@ --corner tt

# project tests, LVS in KLayout, then the whole sign-off on each configuration
test: netlist layout model-bench
	tclsh tests/run.tcl
	$(MAKE) --no-print-directory lvs-klayout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending items:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "  none"; fi

clean:
	rm -rf build

# LVS of the drawn core in the kit's KLayout deck, on one thread (review finding L4)
KLAYOUT_LVS := $(PDK_ROOT)/sky130A/libs.tech/klayout/lvs
.PHONY: lvs-klayout

build/lvs/lna_core_klayout.spice: build/lna_core.spice scripts/klayout_netlist.tcl
	@mkdir -p build/lvs
	tclsh scripts/klayout_netlist.tcl $< $@

# run_lvs.py takes its deck from $PDK_ROOT/$PDK, and the deck reads a relative netlist path from the
# layout's folder: give PDK the deck's folder and every path whole. The deck ties no tap to the
# substrate, so the substrate is named VSS; --set_schematic_simplify joins the netlist's parallel
# devices as the deck joins the layout's.
LVS_OUT := $(CURDIR)/build/lvs/lna_core_klayout
lvs-klayout: build/lvs/lna_core_klayout.spice build/layout/lna_core.gds
	@test -f $(KLAYOUT_LVS)/run_lvs.py || { echo "lvs-klayout: FAIL, no deck in $(KLAYOUT_LVS)"; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "lvs-klayout: FAIL, PYTHON_EXE is not set"; exit 1; }
	@rm -f $(LVS_OUT).log $(LVS_OUT).lvsdb $(LVS_OUT).cir
	@PDK=sky130A/libs.tech/klayout/lvs $(PYTHON_EXE) $(KLAYOUT_LVS)/run_lvs.py \
	    --design=$(CURDIR)/build/layout/lna_core.gds --net=$(LVS_OUT).spice --report=$(LVS_OUT) \
	    --output_netlist=$(LVS_OUT).cir --thr=1 --lvs_sub=VSS --set_schematic_simplify > $(LVS_OUT).log 2>&1; \
	  status=$$?; \
	  if [ $$status -eq 0 ] && grep -q 'INFO : Congratulations! Netlists match' $(LVS_OUT).log && \
	     grep -qx ' X(lna_core LNA_CORE 1' $(LVS_OUT).lvsdb; then \
	    echo "lvs-klayout: PASS, the kit's KLayout deck matches build/layout/lna_core.gds to build/lna_core.spice"; \
	  else \
	    sed -n "s/^ *M([EW] B('\(.*\)'))$$/  \1/p" $(LVS_OUT).lvsdb 2>/dev/null | head -20; \
	    for id in $$(sed -n 's/^   D(\([0-9]*\) [^ ]* [^1])$$/\1/p' $(LVS_OUT).lvsdb 2>/dev/null | head -10); do \
	      sed -n 's/^\([A-Z]\$$'"$$id"' .*\)/  drawn device not matched: \1/p' $(LVS_OUT).cir; \
	    done; \
	    test -f $(LVS_OUT).lvsdb && echo "  netlist devices not matched:" \
	      "$$(grep -c '^   D([^ ]* [0-9]* [^1])$$' $(LVS_OUT).lvsdb)"; \
	    grep -m3 '^ERROR' $(LVS_OUT).log | sed 's/^/  /'; \
	    echo "lvs-klayout: FAIL, deck exit status $$status, no match (build/lvs/lna_core_klayout.log, .lvsdb)"; \
	    exit 1; \
	  fi

# Drawn core: Magic runs the layout script into a scratch folder, and the GDS and .mag replace
# the old ones only once both are written
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-png
layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl
	@mkdir -p build/layout/new
	@rm -f build/layout/new/*
	@LAYOUT_OUT=build/layout/new magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl \
	    </dev/null > build/layout/lna_core.log 2>&1; status=$$?; \
	  grep '^lna_core' build/layout/lna_core.log; \
	  if [ $$status -ne 0 ] || [ ! -s build/layout/new/lna_core.gds ] || [ ! -s build/layout/new/lna_core.mag ]; then \
	    tail -5 build/layout/lna_core.log; \
	    echo "layout: FAIL, Magic exit status $$status (build/layout/lna_core.log)"; exit 1; \
	  fi
	@mv build/layout/new/lna_core.mag build/layout/lna_core.mag
	@mv build/layout/new/lna_core.gds $@

# Picture of the drawn core for the docs, drawn by KLayout from the GDS
layout-png: doc/lna_core_layout.png

doc/lna_core_layout.png: build/layout/lna_core.gds scripts/layout_png.py
	@test -n "$(PYTHON_EXE)" || { echo "layout-png: FAIL, PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py build/layout/lna_core.gds $@

# Complex-envelope model's bench, a Verilator binary (model/lna_model.sv read through +lna_params=FILE)
MODEL_SV := model/lna_model.sv model/lna_model_tb.sv
.PHONY: model-bench
model-bench: build/model/lna_model_tb

build/model/lna_model_tb: $(MODEL_SV)
	@mkdir -p build/model
	verilator --binary -j 2 -Wall --quiet --top-module lna_model_tb -Mdir build/model/obj \
	    -o $(CURDIR)/$@ $(MODEL_SV)

# Two-tone IIP3 of the whole LNA on the extracted core at tt and ss_cold, the transistors' check of
# the model's IIP3; not in CI. signoff sim's summary line shows 30 figures at most, and results.tcl
# refuses the rest, so scripts/iip3_record.tcl reads each corner's table from the run's own log. The
# record is written whether the runs pass or fail, and the target then fails if one did.
IIP3_CORNERS := tt ss_cold
IIP3_TABLE := pin_dbm fund_dbv im3_dbv iip3_dbm vds_max_v
# the mode: IIP3_STEP=1 records the low-gain mode in its own file
IIP3_STEP := 0
IIP3_MODE = $(if $(filter 1,$(IIP3_STEP)),low,high)
IIP3_RECORD = doc/runs/$(if $(filter 1,$(IIP3_STEP)),iip3-low-gain,iip3-cross-check).md
IIP3_RUNS = build/iip3/$(IIP3_MODE)
.PHONY: iip3-cross-check
iip3-cross-check: netlist layout
	@test "$(IIP3_STEP)" = 0 || test "$(IIP3_STEP)" = 1 || { echo "iip3-cross-check: IIP3_STEP must be 0 or 1, not '$(IIP3_STEP)'"; exit 2; }
	@mkdir -p doc/runs $(IIP3_RUNS)
	@failed=0; \
	{ echo "# Two-tone IIP3 on transistors, $(IIP3_MODE)-gain mode"; echo; \
	  echo "Written by make iip3-cross-check IIP3_STEP=$(IIP3_STEP) from signoff/sweeps/iip3.toml (the two_tone bench with STEP at $(IIP3_STEP), the whole LNA on the extracted lna_core); do not edit."; \
	  for corner in $(IIP3_CORNERS); do \
	    echo "running two_tone at $$corner, STEP at $(IIP3_STEP)" >&2; \
	    rm -rf $(IIP3_RUNS)/$$corner $(IIP3_RUNS)/$$corner.txt; \
	    signoff sim signoff/sweeps/iip3.toml two_tone --corner $$corner --at step=$(IIP3_STEP) --out $(IIP3_RUNS)/$$corner > $(IIP3_RUNS)/$$corner.txt 2>&1; \
	    status=$$?; \
	    echo; \
	    tclsh scripts/iip3_record.tcl $$corner $(IIP3_RUNS)/$$corner.txt $$(ls -d $(IIP3_RUNS)/$$corner/spec/two_tone/$${corner}_step_* | head -1)/run.log $(IIP3_TABLE); \
	    checked=$$?; \
	    echo; echo "signoff sim exit status at $$corner: $$status; record check: $$checked"; \
	    if [ $$status -ne 0 ] || [ $$checked -ne 0 ]; then failed=1; fi; \
	  done; } > $(IIP3_RECORD); \
	cat $(IIP3_RECORD); \
	if [ $$failed -ne 0 ]; then echo "iip3-cross-check: FAIL, see $(IIP3_RECORD)"; exit 1; fi

# Crossed corners: the shortest bench of each block at the crossings of the specification's ranges that
# the locked corners leave out, the whole LNA on the extracted core (signoff/sweeps/crossed.toml) and the
# core alone (signoff/sweeps/crossed_core.toml); run once, not in CI. The record is written whether rows are met or
# missed, and the target fails after writing it when one missed or a run failed.
CROSSED_CONFIGS := signoff/sweeps/crossed.toml signoff/sweeps/crossed_core.toml
CROSSED_JOBS := 2
.PHONY: crossed-corners
crossed-corners: netlist layout model-bench
	@mkdir -p doc/runs build/crossed-corners
	@for config in $(CROSSED_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  rm -f build/crossed-corners/$$name.log build/crossed-corners/$$name.status; \
	  echo "signoff run $$config -j $(CROSSED_JOBS) (log in build/crossed-corners/$$name.log)"; \
	  start=$$(date +%s); \
	  signoff run $$config -j $(CROSSED_JOBS) > build/crossed-corners/$$name.log 2>&1; \
	  status=$$?; \
	  echo "$$status $$(( $$(date +%s) - start ))" > build/crossed-corners/$$name.status; \
	  tail -n 1 build/crossed-corners/$$name.log; \
	done
	@tclsh scripts/crossed_record.tcl --out doc/runs/crossed-corners.md --logs build/crossed-corners $(CROSSED_CONFIGS)

# Datasheet: the whole sign-off run for its table (its model bench needs the Verilator binary), then
# the curve runs on the extracted core and their plots; doc/datasheet.md and doc/datasheet/*.png change
# only when every step succeeded
.PHONY: datasheet
datasheet: netlist layout model-bench
	tclsh scripts/datasheet.tcl
