# Pribal build and test

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := pribal_core pribal_bias pribal_follower pribal_gain_step
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists schematic-png typ test measure-tests signoff clean

all: netlists typ

netlists: $(NETLISTS)

# Xschem runs that start together can drop a netlist without their own undo store
build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Draw the core schematic as a picture
# The SVG export prints the kit's R= and C= expressions unevaluated, so those texts are dropped
schematic-png:
	@mkdir -p build/doc "$(HOME)/.xschem"
	@command -v rsvg-convert >/dev/null || { apt-get update && apt-get install -y librsvg2-bin; }
	@echo "draw pribal_core"
	@rm -f build/doc/pribal_core.svg build/doc/pribal_core.png
	@xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
	    --svg --plotfile build/doc/pribal_core.svg design/pribal_core.sch >build/doc/pribal_core.log 2>&1 \
	    || { cat build/doc/pribal_core.log; exit 1; }
	@test -s build/doc/pribal_core.svg || { echo "xschem wrote no SVG for pribal_core"; exit 1; }
	@sed -i -e '/>R=expr_eng(/d' -e '/>C={/d' build/doc/pribal_core.svg
	@rsvg-convert -z 4 -b white build/doc/pribal_core.svg -o build/doc/pribal_core.png
	@echo "wrote build/doc/pribal_core.png"

# The benches at typical on the extracted core. signoff sim exits 1 whenever a row is
# missed, so each bench's line is read instead: it must list name=number pairs and
# nothing else, and an error in their place fails the target.
TYP_BENCHES := tone ac noise
FIGURE := [a-z0-9_]+=[-+]?[0-9.]+([eE][-+]?[0-9]+)?

typ: netlists extracted
	@for bench in $(TYP_BENCHES); do \
	    out=$$(signoff sim signoff/pribal.toml $$bench --corner typ --samples 0 2>&1); \
	    lines=$$(printf '%s\n' "$$out" | grep "^$$bench typ: "); \
	    if [ -z "$$lines" ] || printf '%s\n' "$$lines" | grep -Evq "^$$bench typ: $(FIGURE)(, $(FIGURE))*$$"; then \
	        printf '%s\n' "$$out"; echo "make typ: $$bench printed no figures at typ"; exit 1; \
	    fi; \
	    printf '%s\n' "$$lines"; \
	done

test: netlists measure-tests signoff

measure-tests:
	tclsh tests/run.tcl
	tclsh tests/gainstep.tcl
	tclsh tests/model.tcl

signoff: netlists extracted
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

.PHONY: layout layout-png extracted

# The schematic that the drawn core is matched against and that gives its RF units
CORE_SCHEMATIC := build/xschem/pribal_core.spice

# Magic falls back to its prompt after an error in a script, so only a fresh GDS counts
layout:
	@mkdir -p build/layout
	@rm -f build/layout/pribal_core.gds
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc \
	    layout/pribal_core.tcl </dev/null >build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@test -s build/layout/pribal_core.gds || { cat build/layout/magic.log; echo "magic wrote no GDS"; exit 1; }
	@grep -a '^pribal_core:' build/layout/magic.log

layout-png: layout
	@klayout -zz -r layout/layout_png.py

# Take Magic's own netlist, then restore the RF units that extraction drops
extracted: layout $(CORE_SCHEMATIC)
	@echo "extract pribal_core"
	@signoff extract -D rf_netlist= --out build/layout/extract signoff/pribal_core.toml pribal_core
	@tclsh layout/restore_rfmode.tcl $(CORE_SCHEMATIC) build/extracted/pribal_core.spice build/layout/pribal_core_rf.spice

.PHONY: crossings supply doc-images

# Run the shortest benches at the crossing corners, outside CI
crossings: netlists extracted
	tclsh tools/crossings.tcl

# Hold the imbalance with VDD through the fixture's feed and straight from the source, outside CI;
# signoff sim exits 1 while a row is missed
JOBS ?= 2
supply: netlists extracted
	signoff sim benches/supply.toml ac ac_stiff ac_low ac_low_stiff --out build/supply -j $(JOBS)

# Write the small pictures that doc/ commits
doc-images: schematic-png layout-png
	@mkdir -p doc/images
	@rsvg-convert -z 1.2 -b white build/doc/pribal_core.svg -o doc/images/pribal_core_schematic.png
	@klayout -zz -rd png=doc/images/pribal_core_layout.png -rd width=700 -r layout/layout_png.py
	@echo "wrote doc/images/pribal_core_schematic.png and doc/images/pribal_core_layout.png"

.PHONY: datasheet-plots datasheet-table

# Draw the datasheet's curves from the last signoff run of signoff/pribal.toml
datasheet-plots:
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	@tclsh tools/datasheet_plots.tcl build/signoff/pribal/spec doc/images

# Write the datasheet's and the README's table from the last extracted signoff run and a
# schematic run into build/sch (signoff sim signoff/pribal.toml BENCHES --schematic --out build/sch);
# EXTRACTED_RUN and SCHEMATIC_RUN name the two runs in the table
datasheet-table:
	@tclsh tools/datasheet_table.tcl build/signoff/pribal/spec build/sch/spec "$(EXTRACTED_RUN)" "$(SCHEMATIC_RUN)"

.PHONY: control control-flow

# Run the gain-step control benches and its flow outside signoff
control:
	tclsh benches/control.tcl

control-flow:
	tclsh flow/control_flow.tcl

.PHONY: model-records model-tests

# Run the long records on the model, with the parameters of the last model bench at typ
model-records:
	tclsh model/records.tcl

model-tests:
	tclsh tests/model.tcl
