# Eisel build

SHELL := bash
PYTHON ?= python3
CELLS := lna_core rf_bank bias_mirror replica_sensor sense_mux
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all netlists logic clean

all: netlists logic

# LEAF CELLS
netlists: $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/sim/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist build/home/.xschem
	rm -f $@
	$(XSCHEM) -o build/netlist $<
	@grep -qi '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; exit 1; }

build/sim/%.spice: build/netlist/%.spice tools/wireload.py
	@mkdir -p build/sim
	$(PYTHON) tools/wireload.py $< $@

clean:
	rm -rf build

# LOGIC
logic: build/logic/eisel_ctrl.v build/logic/eisel_ctrl.spice

build/logic/eisel_ctrl.json build/logic/eisel_ctrl.v &: rtl/eisel_ctrl.sv synth/eisel_ctrl.ys
	@mkdir -p build/logic
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/logic/
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -s synth/eisel_ctrl.ys

build/logic/eisel_ctrl.spice: build/logic/eisel_ctrl.json tools/logic_netlist.py
	$(PYTHON) tools/logic_netlist.py $< $@
