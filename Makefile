# Pribal build and test

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := pribal_core pribal_bias pribal_follower
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all schematics netlists typ test measure-tests signoff clean

all: netlists typ

netlists: $(NETLISTS)

# The schematics are written from the device tables in draw_cells.tcl
schematics:
	tclsh design/draw_cells.tcl

# Xschem runs that start together can drop a netlist without their own undo store
build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

typ: netlists
	@for bench in tone ac noise; do \
	    signoff sim signoff/pribal.toml $$bench --corner typ --samples 0 | grep "^$$bench typ:" || exit 1; \
	done

test: netlists measure-tests signoff

measure-tests:
	tclsh tests/run.tcl

signoff: netlists
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
