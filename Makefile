# Volbiq: each target runs a Tcl script.
# make netlist                  xschem leaves -> build/netlist/CELL.spice
# make sim BENCH=x CORNER=tt    one bench at one corner through signoff sim
# make demo                     netlist and layout, then the whole filter's band-pass run at tt, its figures
# make test                     unit tests, then signoff run on each configuration, then the pending list
# make layout                   each layout/CELL.tcl in Magic -> build/layout/CELL.mag, .gds, and its extraction
# make wires                    the drawn wires' loads from the extractions -> spice/wires.spice, docs/wires.md
# make logic                    the trim register's bench and reset test in Icarus -> build/logic/
# make model                    the model bench at each corner (parameters), then the model's sweep,
#                               THD against amplitude and trim search -> build/model, docs/model.md
# make model-thdrow             the model's THD at the thd row's conditions (1.62 V) -> build/model/thdrow.dat
# make datasheet                the datasheet's curves (docs/*.png) from build/model and the layout
# make flow                     the trim register through the stock ORFS flow, timed at slow and fast -> build/flow/
# make crossings                each block's shortest bench at the four crossings, outside CI
#                               (crossings/volbiq-crossings.toml) -> build/crossings/record.txt
# make wakeup                   the wake-up time after a long power-down, outside CI -> build/wakeup/record.txt
# make ratiochange              the ratio pin changed in operation, outside CI -> build/ratiochange/record.txt
TCLSH  ?= tclsh
BENCH  ?= bandpass
CORNER ?= tt
MAGIC  ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# simulations at a time for `make crossings`, `make wakeup`, `make ratiochange`: 1 to 4 (the machine is shared)
CROSSINGS_JOBS ?= 2

.PHONY: netlist sim demo test unit layout wires crossings logic flow model model-params model-sweep model-thd model-thdrow model-trim datasheet wakeup ratiochange
netlist:
	$(TCLSH) scripts/netlist.tcl
sim: netlist
	$(TCLSH) scripts/sim.tcl $(BENCH) $(CORNER)
demo: netlist layout
	$(TCLSH) scripts/demo.tcl
unit:
	$(TCLSH) tests/all.tcl
test: netlist layout
	$(TCLSH) scripts/test.tcl
# Every drawn leaf: layout/CELL.tcl writes build/layout/CELL.mag and .gds.
# `make layout LAYOUT_CELLS=opamp` draws one. Magic exits 0 even when a script
# stops on an error, so the target checks that each GDS (deleted by its script
# as it starts) was written.
LAYOUT_CELLS ?= $(basename $(notdir $(wildcard layout/*.tcl)))
# Every drawn cell is also extracted by the project's own script
# (scripts/extract.tcl: Magic's, parallel fingers merged), beside its GDS as
# build/layout/CELL.merged.spice: the op-amp's and the macro's are their
# `extracted` netlists in signoff (signoff/volbiq.toml, volbiq_macro.toml);
# scripts/wires.tcl reads them all for the drawn wires' loads.
EXTRACT_CELLS ?= $(LAYOUT_CELLS)
layout:
	@mkdir -p build/layout
	@for c in $(LAYOUT_CELLS); do \
	  echo "+ magic layout/$$c.tcl"; \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$c.tcl </dev/null >build/layout/$$c.log 2>&1; \
	  tail -n 1 build/layout/$$c.log; \
	  test -s build/layout/$$c.gds || { echo "layout: build/layout/$$c.gds was not written (build/layout/$$c.log)"; exit 1; }; \
	done
	@for c in $(filter $(EXTRACT_CELLS),$(LAYOUT_CELLS)); do \
	  echo "+ magic scripts/extract.tcl ($$c)"; \
	  CELL=$$c $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/extract.tcl </dev/null >build/layout/$$c.extract.log 2>&1; \
	  tail -n 1 build/layout/$$c.extract.log; \
	  test -s build/layout/$$c.merged.spice || { echo "layout: build/layout/$$c.merged.spice was not written (build/layout/$$c.extract.log)"; exit 1; }; \
	done
# the loads of the wires between blocks as drawn, from the extractions ->
# spice/wires.spice and docs/wires.md (committed; `make test` checks them)
wires: layout
	$(TCLSH) scripts/wires.tcl write
# Every drawn leaf is simulated extracted, so the crossings need the layout as well.
crossings: netlist layout
	$(TCLSH) scripts/crossings.tcl -j $(CROSSINGS_JOBS)
# the trim register (rtl/volbiq_trim.sv): the same command benches that
# signoff runs, here in build/logic and build/flow
logic:
	$(TCLSH) benches/logic.tcl
flow:
	$(TCLSH) benches/flow.tcl

# the model's long runs (outside CI), results recorded in docs/model.md
model-params: netlist layout
	$(TCLSH) scripts/model_runs.tcl params
model-sweep:
	$(TCLSH) scripts/model_runs.tcl sweep
model-thd:
	$(TCLSH) scripts/model_runs.tcl thd
# THD on the model at the `thd` row's conditions (1.62 V at every corner,
# 0.85 Vpp, 50 kHz and 1 MHz; design review E1) -> build/model/thdrow.dat
model-thdrow: netlist layout
	$(TCLSH) scripts/model_runs.tcl thdrow
model-trim:
	$(TCLSH) scripts/model_runs.tcl trim
model: model-params model-sweep model-thd model-trim
	$(TCLSH) scripts/model_runs.tcl report
datasheet:
	$(TCLSH) scripts/plots.tcl
# Outside CI (design review L5): the wake-up time after a long power-down at
# 50 kHz and 1 MHz, tt, ss_cold, ff_hot (wakeup/volbiq-wakeup.toml) ->
# build/wakeup/record.txt; figures in docs/wakeup.md. At most CROSSINGS_JOBS runs at a time.
wakeup: netlist layout
	$(TCLSH) scripts/wakeup.tcl -j $(CROSSINGS_JOBS)
# Outside CI (architecture section 10): the ratio pin changed in operation, at
# 1 MHz, tt, ss_cold, ff_hot, to ratio high and to ratio low: the time until
# the output's tone is within 1 % of its new steady amplitude ->
# build/ratiochange/record.txt; figures in the datasheet. At most CROSSINGS_JOBS runs at a time.
ratiochange: netlist layout
	$(TCLSH) scripts/wakeup.tcl -j $(CROSSINGS_JOBS) -b ratiochange
