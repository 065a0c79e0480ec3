# rutsine

CONFIG := signoff/rutsine.toml
CORNER ?= tt
CROSSINGS := ss_cold ff_hot_low sf fs tt_bcs tt_wcs
BLOCK_BENCHES := bias osc cmp gain shaper out loop
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
GDS := build/gds/rutsine_core.gds
CTRL_NETLIST := build/ctrl/sine_ctrl.spice
CTRL_SOURCES := rtl/sine_ctrl.sv flow/config.mk flow/ctrl.sdc flow/ctrl.tcl flow/sta.tcl \
	flow/make_tracks.tcl flow/fastroute.tcl scripts/ctrl_netlist.tcl
MODEL := build/model/rutsine.osdi
SWEEP := v108 v114 v120 v126 v132 t00 t18 t35 t52 t70
SIGNOFF_RUN ?= build/signoff
MODEL_SWEEP ?= build/model/sweep.csv

.PHONY: setup sine test bench signoff pending clean layout gds layout-png rules crossings
.PHONY: datasheet ctrl

# install the packages that the scripts use
setup:
	apt-get update -qq && apt-get install -y -qq tcl8.6 tcllib make
	$(PYTHON_EXE) -m pip install --quiet matplotlib

# run the whole-circuit sine bench at one corner and print its figures
sine: $(GDS)
	signoff sim $(CONFIG) sine --corner $(CORNER) --samples 0

# run one bench at one corner: make bench BENCH=cmp CORNER=ss_cold
bench: $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# run the measurement scripts' tests
test:
	tclsh tests/all.tcl

# run the whole sign-off
signoff: $(GDS)
	signoff run $(CONFIG)

pending:
	cat signoff/pending

# run the block benches once at the corner crossings, outside CI; make -j6
# crossings runs the crossings side by side, one core each
crossings: $(addprefix build/crossings/,$(addsuffix .txt,$(CROSSINGS)))

build/crossings/%.txt: $(GDS)
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(BLOCK_BENCHES) --corner $* --samples 0 -j 1 \
		--out build/crossings/$* > $@.log || { cat $@.log; exit 1; }
	mv $@.log $@
	cat $@

# compile the Verilog-A model into build/model/rutsine.osdi
.PHONY: model model-sweep
model: $(MODEL)

$(MODEL): model/rutsine.va
	mkdir -p build/model
	openvaf model/rutsine.va -o $(MODEL)

# run the model over supply and temperature at tt, outside CI, into
# build/model/sweep.csv; make -j2 model-sweep runs two points side by side
model-sweep: build/model/sweep.csv

build/model/sweep.csv: $(addprefix build/model/sweep/,$(addsuffix .txt,$(SWEEP)))
	tclsh benches/model/sweep.tcl $@ model_sweep $(addprefix build/model/sweep/,$(SWEEP))

build/model/sweep/%.txt: $(GDS) $(MODEL) $(CTRL_NETLIST)
	mkdir -p build/model/sweep
	signoff sim benches/model_sweep.toml model_sweep --corner sweep_$* --samples 0 -j 1 \
		--out build/model/sweep/$* > $@.log || { cat $@.log; exit 1; }
	mv $@.log $@
	cat $@

# draw rutsine_core and write build/gds/rutsine_core.gds
layout gds:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl

$(GDS): layout/core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl

# measure LU.b and the wide-metal spacing rules on the drawn core
rules: $(GDS)
	$(PYTHON_EXE) scripts/layout_rules.py $(GDS) --top rutsine_core

# plot the drawn core into doc/core_layout.png
layout-png: $(GDS)
	$(PYTHON_EXE) layout/plot.py

# refill the datasheet's table and curves from a sign-off run and the model
# sweep: make datasheet RUN=".ci/run on a clean clone of commit X" MODEL_RUN="..."
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: name the sign-off run in RUN"; exit 1; }
	$(PYTHON_EXE) scripts/datasheet.py table --run $(SIGNOFF_RUN) --name "$(RUN)" --doc doc/datasheet.md
	$(PYTHON_EXE) scripts/datasheet.py figures --run $(SIGNOFF_RUN) --name "$(RUN)" --out doc/datasheet
	@test -n "$(MODEL_RUN)" || { echo "datasheet: name the run of the model sweep in MODEL_RUN"; exit 1; }
	$(PYTHON_EXE) scripts/datasheet.py model --sweep $(MODEL_SWEEP) --name "$(MODEL_RUN)" --out doc/datasheet

# route sine_ctrl through the stock flow and write its transistor netlist
ctrl: $(CTRL_NETLIST)

$(CTRL_NETLIST): $(CTRL_SOURCES)
	tclsh flow/ctrl.tcl build/ctrl/flow
	tclsh scripts/ctrl_netlist.tcl build/ctrl/6_final.v build/ctrl/6_final.spef $@

sine bench signoff crossings: $(CTRL_NETLIST) $(MODEL)

clean:
	rm -rf build
