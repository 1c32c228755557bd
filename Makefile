# ISAVO build. `make` builds everything and converts codes at tt through the system bench;
# `make test` runs the tests of the benches' measurements; `make check` is CI's check: build,
# the measurement tests, then signoff run on every configuration in signoff/, then print
# signoff/pending. `make crossings` runs the crossings outside CI (doc/crossings.md).
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := isavo_ls isavo_bias isavo_ladder isavo_buf isavo_outsw isavo_mon
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
RUNS     := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists cosim layout layout-doc model-doc test check crossings ladder-wires bench-% clean
all: netlists cosim layout
	signoff sim signoff/isavo.toml system --corner tt

netlists: $(NETLISTS)

# xschem writes the leaf as a .subckt with the pins in their order in the schematic.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# isavo_ctrl for d_cosim: ngspice's vlnggen script runs the Verilator on PATH over the RTL and
# its one-vector shell and links ngspice's shim into a shared object (default flags, -Os -fpic,
# no -march). vlnggen names the object after a .v source only, so the one it makes is renamed;
# it may exit 0 after a failed Verilator run, so success is the object's presence.
COSIM_SRC := rtl/isavo_ctrl.sv benches/lib/isavo_ctrl_cosim.sv
COSIM_SO  := build/cosim/isavo_ctrl.so
COSIM_VL  := build/cosim/vl

cosim: $(COSIM_SO)

$(COSIM_SO): $(COSIM_SRC)
	rm -rf $(COSIM_VL) $@ && mkdir -p $(COSIM_VL)
	@cd $(COSIM_VL) && ngspice vlnggen -- --top-module isavo_ctrl_cosim --build-jobs 2 \
	  $(abspath $(COSIM_SRC)) < /dev/null > vlnggen.log 2>&1; \
	so=$$(find . -maxdepth 1 -name '*.so'); \
	if [ -z "$$so" ] || [ $$(echo "$$so" | wc -l) -ne 1 ]; then \
	  cat vlnggen.log; echo "make cosim: vlnggen built no shared object"; exit 1; fi; \
	mv "$$so" $(CURDIR)/$@
	@echo "built $@"

# The ladder, the buffer and the level shifter drawn in Magic from layout/isavo_ladder.tcl,
# layout/isavo_buf.tcl and layout/isavo_ls.tcl with the kit's device generators: the .mag (with its
# device cells), the GDS, the ladder's placement map and the buffer's terminal list in
# build/layout. Always redrawn (about 2 s), so that a patched script is never judged by an older
# drawing.
PYTHON_EXE ?= python3
comma := ,
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/isavo_ladder.tcl \
	  < /dev/null > magic.log 2>&1; \
	if grep -q '^Error' magic.log || [ ! -s isavo_ladder.mag ] || [ ! -s isavo_ladder.gds ]; then \
	  cat magic.log; echo "make layout: Magic drew no ladder"; exit 1; fi
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/isavo_buf.tcl \
	  < /dev/null > magic_buf.log 2>&1; \
	if grep -q '^Error' magic_buf.log || [ ! -s isavo_buf.mag ] || [ ! -s isavo_buf.gds ]; then \
	  cat magic_buf.log; echo "make layout: Magic drew no buffer"; exit 1; fi
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/isavo_ls.tcl \
	  < /dev/null > magic_ls.log 2>&1; \
	if grep -q '^Error' magic_ls.log || [ ! -s isavo_ls.mag ] || [ ! -s isavo_ls.gds ]; then \
	  cat magic_ls.log; echo "make layout: Magic drew no level shifter"; exit 1; fi
	@grep '^isavo_buf:' build/layout/magic_buf.log
	@grep '^isavo_ls:' build/layout/magic_ls.log
	@echo "built build/layout/isavo_ladder.mag, isavo_buf.mag, isavo_ls.mag and their .gds"

# The layout plot and the placement map in doc/, from a fresh drawing.
layout-doc: layout
	$(PYTHON_EXE) layout/layout_png.py build/layout/isavo_ladder.gds doc/isavo_ladder_layout.png
	$(PYTHON_EXE) layout/layout_png.py build/layout/isavo_buf.gds doc/isavo_buf_layout.png
	$(PYTHON_EXE) layout/layout_png.py build/layout/isavo_ls.gds doc/isavo_ls_layout.png 300 900
	cp build/layout/ladder-placement.md doc/ladder-placement.md

# The model's plot in doc/ from a fresh run: the model bench at tt (about 3 minutes), then
# doc/model_plots.py (matplotlib) draws doc/model_inl.png and doc/model_dynamics.png; make plots
# runs it too.
MODEL_DOC := build/model-doc
model-doc: netlists cosim layout
	rm -rf $(MODEL_DOC) && mkdir -p $(MODEL_DOC)
	signoff sim signoff/isavo.toml model --corner tt --samples 0 -j 1 --out $(MODEL_DOC)/model_tt
	python3 doc/model_plots.py $(MODEL_DOC) doc

# One bench at tt while designing, without the mismatch samples: make bench-inl
bench-%: netlists cosim layout
	signoff sim signoff/isavo.toml $* --corner tt --samples 0

# Outside CI: each block's shortest bench at the crossings of signoff/crossings/, table in
# doc/crossings.md (misses and unfinished runs included; exit 1 if there are any).
crossings: netlists cosim layout
	python3 signoff/crossings/crossings.py

# Outside CI: the ladder's wire resistance (design review MR14). Extraction stays capacitance only;
# the inl bench at tt (signoff sim) gives the capacitance-only figure, then layout/ladder_wires.py
# measures the buses, tracks and risers on the same fresh drawing and adds them as resistors to
# copies of that run's cells.spice: all of them (rc) and the buses' share alone (bus). The run's own
# deck (benches/inl.sp as signoff wrote it, run.sp) runs again on each copy, with the run's ngspice
# start-up file (its spice/ folder), two at a time. Prints the three inl_mv; 195 CPU-s, 132 s wall (on 4c51d9b).
WIRES := build/ladder-wires
WIRES_RUN = rm -rf $(WIRES)/$(1) && mkdir -p $(WIRES)/$(1) && cp $(WIRES)/c/spec/inl/tt/run.sp $(WIRES)/$(1)/ && \
  $(PYTHON_EXE) layout/ladder_wires.py build/layout/isavo_ladder.gds build/layout/ladder-placement.md \
  $(WIRES)/c/spec/inl/tt/cells.spice $(WIRES)/$(1)/cells.spice $(2) > $(WIRES)/$(1)/wires.txt && \
  cd $(WIRES)/$(1) && SPICE_USERINIT_DIR=$(abspath $(WIRES)/c/spice) PDK=sky130A ngspice -b run.sp > run.log 2>&1
ladder-wires: netlists cosim layout
	rm -rf $(WIRES) && mkdir -p $(WIRES)
	signoff sim signoff/isavo.toml inl --corner tt --samples 0 -j 1 --out $(WIRES)/c > $(WIRES)/c.log 2>&1 \
	  || { tail -5 $(WIRES)/c.log; echo "make ladder-wires: signoff sim inl failed (log $(WIRES)/c.log)"; exit 1; }
	@status=0; { $(call WIRES_RUN,rc,); } & p1=$$!; { $(call WIRES_RUN,bus,--only VREFH$(comma)VREFL); } & p2=$$!; \
	wait $$p1 || status=1; wait $$p2 || status=1; cat $(WIRES)/rc/wires.txt; \
	for r in c/spec/inl/tt rc bus; do f=$(WIRES)/$$r/run.log; \
	  v=$$(grep -E '^inl_mv = -?[0-9.]+(e[-+]?[0-9]+)?$$' $$f 2>/dev/null | awk '{printf "%.5f\n", $$3}'); \
	  if [ $$(echo "$$v" | grep -c .) -ne 1 ] || grep -q -E '^(Error|ERROR)|error:|aborted' $$f; then \
	    echo "make ladder-wires: no figures from $$f"; status=1; \
	  else echo "inl_mv = $$v at tt, $$(case $$r in c*) echo capacitance only;; rc) echo with the wire resistance;; \
	    bus) echo with the buses alone;; esac) ($(WIRES)/$$r)"; fi; done; exit $$status

# Each bench's measurement text (benches/meas) on signals with known answers: tests/cases/meas_*.sp;
# the sequencer's figure scripts (flow/ctrl_flow_figures.sh, tb/ctrl_*.sh): tests/cases/ctrl_*;
# the model and fhss benches' measurements and the model itself: tests/run-model (tests/cases/model_*);
# the datasheet's table script: tests/run-doc (tests/cases/doc_*)
test:
	python3 tests/run-meas
	python3 tests/run-ctrl
	python3 tests/run-model
	python3 tests/run-doc

# The tests and signoff both run; either failing fails the check. isavo.toml runs in front on
# SIGNOFF_JOBS cores (2, the machine kinds' size; on this 8-core host it cost as much CPU as eight
# at once, 217.6 against 210.5 CPU-minutes: design notes, What CI costs after this issue); the
# other configurations (the drawn cells', a few minutes in all) run beside it one after another on
# one core, each into build/check/NAME.log, printed after it.
MAIN_RUN  := signoff/isavo.toml
SIDE_RUNS := $(filter-out $(MAIN_RUN),$(RUNS))
SIGNOFF_JOBS ?= 2
check: netlists cosim layout
	@status=0; python3 tests/run-meas || status=1; python3 tests/run-ctrl || status=1; \
	python3 tests/run-model || status=1; python3 tests/run-doc || status=1; \
	rm -rf build/check && mkdir -p build/check; \
	{ for c in $(SIDE_RUNS); do n=$$(basename $$c .toml); \
	  signoff run -j 1 $$c > build/check/$$n.log 2>&1; echo $$? > build/check/$$n.rc; done; } & \
	signoff run -j $(SIGNOFF_JOBS) $(MAIN_RUN) || status=1; wait; \
	for c in $(SIDE_RUNS); do n=$$(basename $$c .toml); cat build/check/$$n.log; \
	  [ "$$(cat build/check/$$n.rc 2>/dev/null)" = 0 ] || { echo "check: signoff run $$c failed"; status=1; }; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# ---- Datasheet (make plots, make datasheet-tables)
# make plots: fresh signoff sim runs for the datasheet's plots, one folder each in build/plots (two
# at a time); doc/plots.py (python3 with matplotlib: PLOT_PYTHON) draws doc/isavo_*.png from them,
# and make layout-doc draws the layout.
# NAME.ok beside a run folder says that signoff sim ended with status 0. A run that fails, or the
# fhss bench missing from signoff/isavo.toml, leaves its plot undrawn and make plots fails.
PLOT_CORNERS := tt ss_cold ff_hot fs_cold fs_hot
PLOT_PYTHON ?= python3
PLOT_RUNS := $(PLOT_CORNERS:%=build/plots/inl_%) build/plots/stability_tt build/plots/noise_tt build/plots/fhss \
  $(PLOT_CORNERS:%=build/plots/settle_%) $(PLOT_CORNERS:%=build/plots/wakeup_%)
PLOT_SIM = rm -rf $@ $@.ok && mkdir -p build/plots && \
  signoff sim signoff/isavo.toml $(1) --samples 0 -j 1 --out $@ > $@.log 2>&1 && touch $@.ok \
  || { tail -5 $@.log; echo "make plots: signoff sim $(1) failed (log $@.log)"; exit 1; }

.PHONY: plots plot-runs datasheet-tables plot-force test-doc
plots: netlists cosim layout-doc
	@$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  { echo "make plots: $(PLOT_PYTHON) has no matplotlib (pip install matplotlib)"; exit 1; }
	@status=0; $(MAKE) --no-print-directory -k -j2 plot-runs || status=1; \
	$(PLOT_PYTHON) doc/plots.py build/plots doc || status=1; \
	$(MAKE) --no-print-directory model-doc || status=1; exit $$status

plot-runs: $(PLOT_RUNS)
build/plots/inl_%: plot-force
	@$(call PLOT_SIM,inl --corner $*)
build/plots/settle_%: plot-force
	@$(call PLOT_SIM,settle --corner $*)
build/plots/wakeup_%: plot-force
	@$(call PLOT_SIM,wakeup --corner $*)
build/plots/stability_%: plot-force
	@$(call PLOT_SIM,stability --corner $*)
build/plots/noise_%: plot-force
	@$(call PLOT_SIM,noise --corner $*)
build/plots/fhss: plot-force
	@rm -rf $@ $@.ok; mkdir -p build/plots; grep -q '^name = "fhss"' signoff/isavo.toml || \
	  { echo "make plots: signoff/isavo.toml has no bench fhss (the model's command bench): isavo_fhss.png not drawn" \
	  | tee $@.log; exit 1; }
	@$(call PLOT_SIM,fhss)
plot-force:

# The tests of the datasheet's scripts (known answers, orders, garbled and missing input)
test-doc:
	python3 tests/run-doc

# The datasheet's generated tables from a signoff run's values: by default this clone's
# build/signoff/isavo and build/signoff/isavo_ladder after make check;
# make datasheet-tables RUN="CI run of abc1234" [RUN_DIRS="folder ..."]
datasheet-tables:
	@test -n "$(RUN)" || { echo 'make datasheet-tables: name the run, RUN="CI run of <commit>"'; exit 1; }
	python3 doc/datasheet_tables.py "$(RUN)" $(RUN_DIRS)

clean:
	rm -rf build
