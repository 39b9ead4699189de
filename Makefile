CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/lane.toml
REVIEW := fir_dc fir_wt fir_swing fir_boost slicer_trim slicer_thr tx_ser_margin tx_sst_rout tx_path deser_timing pi_power_up tx_ser_capture

.PHONY: setup lane fir pi train test kit channel review signoff logic flow model model-case layout layout-gds layout-netlist datasheet

# SETUP
build/.setup: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: build/.setup

# LANE AND BENCHES
lane: build/.setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

fir: build/.setup
	signoff sim $(CONFIG) fir --corner $(CORNER)
	@grep -E '^(wt|dly) ' build/signoff/lane.sim.fir/spec/fir/$(CORNER)/command.log

pi: build/.setup
	signoff sim $(CONFIG) pi --corner $(CORNER)

channel: build/.setup
	signoff sim $(CONFIG) channel --corner tt

logic: build/.setup
	signoff sim $(CONFIG) logic --corner tt

# The flow bench reads the routed design that flow/run.sh leaves in build/flow
flow: build/.setup
	sh flow/run.sh
	signoff sim $(CONFIG) flow --corner tt

review: build/.setup
	@for bench in $(REVIEW); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# The flow routes the logic beside the sign-off, whose flow bench waits for it
signoff: build/.setup
	sh flow/run.sh > build/flow_run.log 2>&1 & \
	signoff run signoff/rx_fir.toml && signoff run $(CONFIG); verdict=$$?; wait $$!; exit $$verdict

# LAYOUT
# The lane runs at ss unless CORNER is given, because the slow-corner eye rows are the ones
# that the drawn rx_fir bears on.
layout: CORNER := $(if $(filter file,$(origin CORNER)),ss,$(CORNER))
layout: build/.setup
	$(MAKE) layout-netlist
	signoff run signoff/rx_fir.toml
	signoff sim $(CONFIG) lane --corner $(CORNER)

# MODEL
model: build/.setup
	signoff sim $(CONFIG) model --corner $(CORNER)

train: build/.setup
	signoff sim $(CONFIG) model --corner $(CORNER)
	@grep -E '^train: (codes|train_word_clocks|train_done)' build/signoff/lane.sim.model/spec/model/$(CORNER)/command.log

model-case: build/.setup
	signoff sim $(CONFIG) model_params --corner tt
	cp build/signoff/lane.sim.model_params/spec/model_params/tt/params.json tests/cases/model_tt.json

# DATASHEET
# RUN names the run in build/signoff that the figures come from (a CI run copied there, say);
# without it the datasheet names build/signoff and the commit checked out. RUN is read from
# the environment, never pasted into the recipe, because backticks in it would run as a command.
datasheet: build/.setup
	$(PYTHON) tools/datasheet.py $${RUN:+--run "$$RUN"}

# GENERATED VIEWS
kit: build/.setup
	$(PYTHON) tools/kit_tables.py

channel-netlist: build/.setup
	$(PYTHON) channel/ladder.py

# LAYOUT
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout-gds:
	@rm -f build/layout/rx_fir.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/rx_fir.tcl </dev/null
	@test -s build/layout/rx_fir.gds || { echo "layout/rx_fir.tcl wrote no GDS"; exit 1; }

# Magic's netlist has one instance a finger or unit; the lane and the benches simulate it with
# parallel devices merged
layout-netlist: layout-gds
	@rm -f build/extracted/rx_fir.spice build/extracted/rx_fir_merged.spice
	signoff extract signoff/rx_fir.toml rx_fir -D extracted=
	$(PYTHON) layout/merge_parallel.py build/extracted/rx_fir.spice build/extracted/rx_fir_merged.spice

# TESTS
test: build/.setup
	$(PYTHON) -m pytest -q tests
