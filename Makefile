CELLS := gm_bias rz_bias ota cds column_source
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc
LAYOUTS := ota rz_bias cds gm_bias column_source
STRIP := armreadout_core armreadout armreadout_pair
export PYTHON_EXE ?= /opt/eda/bin/python3

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup netlists layout layout-png rules column model-test test signoff crossings gain-mismatch fixed-gate plots ci clean

all: netlists

setup:
	@bash scripts/setup.sh

netlists: setup $(NETLISTS) build/netlists/armreadout.spice build/netlists/armreadout_pair.spice

# xschem comments out the top cell's .subckt lines, so restore them for the SPICE levels above
build/netlists/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/netlists
	$(XSCHEM) -o build/netlists -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlists/$*.raw.spice > $@
	@rm -f build/netlists/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# the strip's schematic for lvs: the leaves and the levels above them in one file, without the
# estimated wire loads that only the schematic simulations carry
build/netlists/armreadout.spice: spice/armreadout.spice $(NETLISTS)
	{ echo "* made by make from spice/armreadout.spice and the leaf netlists, wire loads left out"; \
	  cat $(NETLISTS); grep -v -e '^\.include' -e '^xwire_' spice/armreadout.spice; } > $@

build/netlists/armreadout_pair.spice: spice/armreadout_pair.spice build/netlists/armreadout.spice
	cat build/netlists/armreadout.spice $< > $@

# bench-only copy of the ota with MZ replaced by a 0 V source (R_Z = 0) for make fixed-gate. It is
# made from the ota's own netlist, so that it follows every resize of the cell.
build/benches/ota_shorted.spice: build/netlists/ota.spice
	@mkdir -p build/benches
	sed -e '1i * made by make from $<, MZ shorted for make fixed-gate' -e 's/^\.subckt ota /.subckt ota_shorted /' -e 's/^XMZ miller vrz n1 .*/vmz_short miller n1 0/' $< > $@
	@test "$$(grep -c '^\.subckt ota_shorted ' $@)" = 1 && test "$$(grep -c '^vmz_short miller n1 0$$' $@)" = 1 \
	  && ! grep -qi '^xmz ' $@ || { echo "$@: MZ of build/netlists/ota.spice not found as expected"; rm -f $@; exit 1; }

layout: setup $(LAYOUTS:%=build/layout/%.gds) $(STRIP:%=build/layout/%.gds)

# each script draws its cell and writes build/layout/CELL.gds. Magic leaves EXTBlock and nSD off
# the poly resistors that it writes, so they are added to the GDS afterwards.
build/layout/%.gds: layout/%.tcl layout/resistor_layers.py
	@mkdir -p build/layout
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ not written"; exit 1; }
	$(PYTHON_EXE) layout/resistor_layers.py $@ || { rm -f $@; exit 1; }

# one script stacks the leaves into the strip, joins the output of the complete strip, and abuts two
build/layout/armreadout_core.gds build/layout/armreadout.gds build/layout/armreadout_pair.gds &: layout/armreadout.tcl $(LAYOUTS:%=build/layout/%.gds)
	@mkdir -p build/layout
	$(MAGIC) layout/armreadout.tcl < /dev/null > build/layout/armreadout.log 2>&1 || { tail -20 build/layout/armreadout.log; exit 1; }
	@for cell in $(STRIP); do test -s build/layout/$$cell.gds || { echo "build/layout/$$cell.gds not written"; exit 1; }; done
	@tail -1 build/layout/armreadout.log

# the kit's latch-up and wide-metal rules, measured by the project on every drawn cell
rules: layout
	tclsh scripts/layout_rules.tcl $(LAYOUTS:%=build/layout/%.gds) $(STRIP:%=build/layout/%.gds)

# pictures of the drawn cells for the documentation, committed
layout-png: layout
	@for cell in $(LAYOUTS) armreadout; do \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

column: netlists layout
	signoff sim signoff/armreadout.toml column --corner tt

# the real-number model's own testbench, and a lint of the harness that the model bench builds at each corner
VERILATOR := verilator --binary --timing -Wall --build-jobs 1

build/model/test/Varmreadout_test: model/armreadout.sv model/armreadout_test.sv
	@mkdir -p build/model
	$(VERILATOR) --top-module armreadout_test -Mdir build/model/test $^ > build/model/test.log 2>&1 || { tail -20 build/model/test.log; exit 1; }
	@if grep -q -- -march=native build/model/test.log; then rm -f $@; echo "$@ was compiled with -march=native"; exit 1; fi

model-test: setup build/model/test/Varmreadout_test
	verilator --lint-only -Wall --timing --top-module armreadout_replay model/armreadout.sv model/armreadout_replay.sv
	build/model/test/Varmreadout_test

test: setup model-test
	tclsh tests/all.tcl

signoff: netlists layout
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	tclsh scripts/offset_mean.tcl

# outside CI: each block's shortest bench at the crossings, and the gain over 30 mismatch samples
CROSSING_BENCHES := column gain hold_loop reset_loop startup noise
JOBS ?= $(shell nproc)

# the replica bench probes schematic devices, and a capacitance-only extraction leaves its dc point as it is
crossings: netlists layout
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --out build/crossings -j $(JOBS)
	signoff sim sweeps/crossings.toml replica --schematic --out build/crossings_replica -j $(JOBS)
	tclsh scripts/crossings_table.tcl build/crossings/spec/values.csv build/crossings_replica/spec/values.csv > build/crossings/table.rst

gain-mismatch: netlists layout
	signoff sim sweeps/gain_mismatch.toml gain --out build/gain_mismatch -j $(JOBS)

# the replica bias against a fixed gate and against R_Z = 0, at the crossings, the locked corners and
# each code of CODES. The shorted copy comes from the ota's schematic netlist, so all three columns
# run on the schematic. The table is written from what the run gave before a failed run stops make.
FIXED_GATE_BENCHES := fixed_gate_replica fixed_gate_loop fixed_gate_column
CODES ?= 0,1,3,7

fixed-gate: netlists build/benches/ota_shorted.spice
	rm -rf build/fixed_gate
	status=0; \
	signoff sim sweeps/crossings.toml $(FIXED_GATE_BENCHES) --schematic --at code=$(CODES) --out build/fixed_gate/schematic -j $(JOBS) || status=$$?; \
	tclsh scripts/fixed_gate_table.tcl build/fixed_gate schematic sweeps/crossings.toml $(CODES) build/fixed_gate/schematic/spec || exit 1; \
	exit $$status

# the datasheet's plots in doc/, from the sign-off run, the gain mismatch and the fixed-gate bench
# PLOTS and CORNERS pick a subset while working, for example make plots PLOTS="settling loop" CORNERS=tt
PLOTS ?=
CORNERS ?=
plots: setup
	tclsh scripts/plots.tcl $(if $(CORNERS),-corners "$(CORNERS)") $(PLOTS)

# from source: the netlists and layouts are made again before the tests, the rules and the sign-off
ci: clean
	$(MAKE) netlists
	$(MAKE) test
	$(MAKE) layout
	$(MAKE) rules
	$(MAKE) signoff

clean:
	rm -rf build
