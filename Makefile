SHELL := /bin/bash
export PDK ?= ihp-sg13g2

LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/porcim_*.sch))
NETLISTS := $(LEAVES:%=build/%.spice)
GENERATED := benches/column_drive.spice benches/energy_drive.spice benches/*.vec
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
TRANSFER := build/signoff/porcim.sim.levels/spec/levels/tt

.PHONY: all build netlist layout generated packages test check signoff transfer ramp-sweep history crossings sweep datasheet clean

all: transfer

build: generated netlist layout build/porcim_function.so

netlist: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@test -s $@ && grep -qi '^\.subckt $*' $@ || { echo "netlist of $* is missing or has no subckt line"; rm -f $@; exit 1; }

# the compute array, drawn by the Magic script, then the project's own LU.b and wide-line spacing check
layout: build/layout/porcim_carray.gds

build/layout/porcim_carray.gds: layout/porcim_carray.tcl
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/porcim_carray.tcl > build/layout/magic.log 2>&1
	@test -s $@ || { echo "no GDS, see build/layout/magic.log"; exit 1; }
	$(PYTHON_EXE) scripts/layout_rules.py $@

# the layout picture of the datasheet
doc/carray_layout.png: build/layout/porcim_carray.gds layout/porcim_carray_png.py
	klayout -zz -r layout/porcim_carray_png.py -rd gds=$< -rd png=$@

# bench stimulus is typed out by a script and must equal what is committed
generated:
	python3 benches/vectors.py
	git diff --exit-code -- $(GENERATED)

# the function bench's sequencer, for ngspice's d_cosim through Verilator
build/porcim_function.so: rtl/porcim_seq.sv benches/porcim_function.sv
	rm -rf build/verilator && mkdir -p build/verilator
	cp benches/porcim_function.sv build/verilator/porcim_function.v
	cp rtl/porcim_seq.sv build/verilator/porcim_seq.v
	cd build/verilator && ngspice vlnggen -- -sv porcim_function.v porcim_seq.v > vlnggen.log 2>&1
	cp build/verilator/porcim_function.so $@

# the python packages that the plots and tests import, installed where they are missing
packages:
	python3 -c "import matplotlib, pytest" 2>/dev/null || python3 -m pip install -q --disable-pip-version-check pytest matplotlib

# the 17-level transfer at typical
transfer: packages build
	signoff sim signoff/porcim.toml levels --corner tt --samples 0
	python3 scripts/plot_levels.py benches/levels.vec $(TRANSFER)/levels.txt build/transfer_tt.png

# the gate driver's bias resistor swept at ss and ff, pedestal against ramp rate
ramp-sweep: build
	python3 scripts/ramp_sweep.py

# every count after both ends of the range, at every corner (CI runs ff alone)
history: build
	for corner in tt ss ff sf fs; do signoff sim signoff/porcim.toml history --corner $$corner --samples 0; done

# the full threshold sweep on the model, 64 codes against 17 counts at every corner
sweep: packages build
	python3 scripts/sweep.py -j $(shell nproc)

# the datasheet's plots, from the last make signoff and fresh phase, ramp and model sweeps
datasheet: packages build
	signoff sim signoff/porcim.toml phase --corner tt --samples 0 --out build/phase
	python3 scripts/ramp_sweep.py > build/ramp_sweep.md
	python3 scripts/sweep.py -j $(shell nproc)
	python3 scripts/datasheet_plots.py --signoff build/signoff/porcim --phase build/phase --ramp build/ramp_sweep.md --sweep build/sweep --out doc

# every block's shortest bench at the crossings of the operating window, table in build/crossings/crossings.md
crossings: build
	python3 scripts/crossings.py -j $(or $(JOBS),$(shell nproc))

test: packages build
	python3 -m pytest -q tests

signoff: build
	signoff run signoff/carray.toml
	signoff run signoff/leaves.toml
	signoff run signoff/porcim.toml

check: test signoff

clean:
	rm -rf build
