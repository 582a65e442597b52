PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

LEAVES = rectifier limiter bias power_good demodulator
NETLISTS = $(LEAVES:%=build/xschem/%.spice)

.PHONY: all build netlists rtl layout layout-png wake logic flow checks crossings test clean
all: build wake
build: netlists rtl layout

# SCHEMATICS
netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt, so it is put back for plain ngspice runs.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/home/.xschem build/xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath build/xschem) $< > build/xschem/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@! grep -q -i "error" build/xschem/$*.log || (cat build/xschem/$*.log; rm -f $@; false)

# LAYOUT
# Magic writes the core's GDS; the cells that it generates stay in build/layout.
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/rectifier_core.gds build/layout/rectifier_core.spice build/layout/rectifier_core_extracted.spice

build/layout/rectifier_core.gds: layout/rectifier_core.tcl
	@mkdir -p build/layout
	@# Magic loads a saved rectifier_core.mag in place of an empty cell, so an earlier build is removed first.
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) rectifier_core.gds \
	  > rectifier_core.log 2>&1 < /dev/null
	@test -s $@ || (cat build/layout/rectifier_core.log; false)

# The picture in the README, written from the built GDS and committed.
layout-png: build/layout/rectifier_core.gds
	$(PYTHON_EXE) doc/layout_png.py $< doc/rectifier_core.png

# The schematic that LVS compares: the two leaves without their estimated wire loads, and without the well
# diodes (dwell_) and their model, which the layout draws as the PMOS wells themselves.
build/layout/rectifier_core.spice: build/xschem/rectifier.spice build/xschem/limiter.spice spice/rectifier_core.spice
	@mkdir -p build/layout
	cat $^ | grep -v cparasitic | grep -v -i '^xdwell_' | sed '/^\.subckt nwell_diode/,/^\.ends nwell_diode/d' > $@

# The extracted core that signoff simulates: Magic's capacitance extraction of the drawn core, with the NWell
# capacitance of the rectifier's wells from the schematic, which that extraction does not carry.
build/layout/rectifier_core_extracted.spice: build/layout/rectifier_core.gds build/layout/rectifier_core.spice build/xschem/rectifier.spice
	signoff extract signoff/rectifier_core.toml rectifier_core -D own_extraction=
	$(PYTHON) -m heron_wake.wells build/extracted/rectifier_core.spice build/xschem/rectifier.spice $@

# LOGIC
rtl: build/rtl/trim_sar.vvp build/rtl/trim_sar.so

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Icarus will not start twice in one ngspice process, so the trim bench's two analyses use Verilator.
# vlnggen takes the module's name from a .v file.
build/rtl/trim_sar.so: rtl/trim_sar.sv
	@rm -rf build/rtl/verilator && mkdir -p build/rtl/verilator
	cp $< build/rtl/verilator/trim_sar.v
	cd build/rtl/verilator && ngspice vlnggen trim_sar.v > vlnggen.log 2>&1
	cp build/rtl/verilator/trim_sar.so $@

# LOGIC BENCHES
# trim_sar's self-checking testbench and its reset test, compiled afresh at every run.
logic:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/trim_sar_tb.vvp rtl/trim_sar.sv bench/trim_sar_tb.sv
	iverilog -g2012 -o build/logic/trim_sar_reset.vvp rtl/trim_sar.sv bench/trim_sar_reset.sv
	vvp -n build/logic/trim_sar_tb.vvp
	vvp -n build/logic/trim_sar_reset.vvp

# The stock OpenROAD flow on trim_sar in build/flow, with its routing violations and slack.
flow:
	$(PYTHON) -m heron_wake.flow

# MAIN JOB
# The whole circuit wakes from 0 V at typical: the recovered bits and pgood.
wake: build
	signoff sim signoff/heron_wake.toml wake --corner tt -j 1 --out build/wake
	$(PYTHON) -m heron_wake.wake --show build/wake/spec/wake/tt

# REVIEW CHECKS
# The design review's own rows, in bench/review.toml, which CI does not run.
checks: build
	signoff sim bench/review.toml trimcheck limdc demod -j 8 --out build/review

# CROSSINGS
# Each block's shortest bench once at the corners beyond the sign-off's three, outside CI. sens, clamp and stab
# never force the rail, so the low-rail corner does not apply to them.
CROSSING_BENCHES = start trim limdc demod demod_stop demod_idle
CROSSING_BENCHES_RF = stab clamp sens
crossings: build
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner ff_hot_low,ff_passive_wcs,ss_passive_bcs --samples 0 \
	  -j 8 --out build/crossings
	signoff sim bench/crossings.toml $(CROSSING_BENCHES_RF) --corner ff_passive_wcs,ss_passive_bcs --samples 0 \
	  -j 8 --out build/crossings_rf

# CHECKS
test: build
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m heron_wake.rules build/layout/rectifier_core.gds
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) ;; *) signoff run $$config || status=1 ;; esac; \
	done; exit $$status

clean:
	rm -rf build
