# Serapha make targets; each one drives a Tcl script

BENCH ?= loop
CORNER ?= tt
CONFIG ?= signoff/serapha.toml
MODEL_RUN ?= build/sim_model_tt/spec/model/tt
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: loop sim test layout layout-png flow signoff crossings model-plots model-spectrum3 error-budget error-budget3 tones3 results-table results-table3 ci clean

# the modulator loop at typical: bitstream mean, power and run time
# (CONFIG=signoff/serapha3.toml for the third-order variant)
loop: build/layout/ota.gds
	tclsh scripts/sim.tcl loop tt $(CONFIG)

# one bench at one corner, e.g. make sim BENCH=ota CORNER=slow
sim: build/layout/ota.gds
	tclsh scripts/sim.tcl $(BENCH) $(CORNER) $(CONFIG)

# tests of the project's own measurements
test:
	tclsh tests/all.tcl

# the OTA drawn from the kit's generators: build/layout/ota.gds
# Magic exits 0 even when the script stops, so the old GDS goes first and
# the new one must exist afterwards.
layout:
	rm -f build/layout/ota.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null
	test -s build/layout/ota.gds

# Every bench simulates the drawn OTA, so a bench run draws it first if the
# script is newer than the GDS.
build/layout/ota.gds: layout/ota.tcl
	$(MAKE) layout

# picture of the drawn OTA for the documents
layout-png: layout
	klayout -zz -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png -r layout/ota_png.py

# the decimator through the stock OpenROAD flow, in build/flow
flow:
	tclsh flow/flow.tcl

# every configuration through signoff, then the open items
signoff: layout
	tclsh scripts/signoff.tcl

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: layout
	tclsh scripts/crossings.tcl 2

# model spectrum and SNDR against level from one model bench run, e.g.
# signoff sim signoff/serapha.toml model --corner tt --out build/sim_model_tt
model-plots:
	tclsh scripts/model_figures.tcl plots $(MODEL_RUN)

# Serapha3's model spectrum from one run of its model bench, e.g.
# signoff sim signoff/serapha3.toml model --corner tt --out build/sim_serapha3_model_tt
MODEL_RUN3 ?= build/sim_serapha3_model_tt/spec/model/tt
model-spectrum3:
	tclsh scripts/model_figures.tcl spectrum3 $(MODEL_RUN3)

# in-band noise and SNDR losses of the model, each term alone
error-budget:
	tclsh scripts/model_figures.tcl budget $(MODEL_RUN)

# the same for Serapha3's model, from a run of its model bench
error-budget3:
	tclsh scripts/model_figures.tcl budget3 $(MODEL_RUN3)

# where Serapha3's output power steps up at high frequency, for three sines
tones3:
	tclsh scripts/model_figures.tcl tones3 $(MODEL_RUN3)

# the datasheet's results table from one whole signoff run
SIGNOFF_RUN ?= build/signoff/serapha
RUN_LABEL ?= the signoff run in $(SIGNOFF_RUN)
results-table:
	tclsh scripts/results_table.tcl $(SIGNOFF_RUN) "$(RUN_LABEL)" > doc/results.rst.new
	mv doc/results.rst.new doc/results.rst

# the same for the third-order variant
SIGNOFF_RUN3 ?= build/signoff/serapha3
RUN_LABEL3 ?= the signoff run in $(SIGNOFF_RUN3)
results-table3:
	tclsh scripts/results_table.tcl $(SIGNOFF_RUN3) "$(RUN_LABEL3)" signoff/serapha3.toml > doc/results_serapha3.rst.new
	mv doc/results_serapha3.rst.new doc/results_serapha3.rst

ci: test signoff

clean:
	rm -rf build
