# ----------------------------------------------------------------------------
# Makefile   laimix benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/laimix.toml
SIM     := signoff sim $(CONFIG)
BENCHES := mixer s11 testmode oppoint loops startup loadcompare lorange idle
CORNERS := tt ss_cold ff_hot
space   := $(subst ,, )
comma   := ,

.PHONY: setup typical ir_typical corners crossings replay_record iip3 compression datasheet_records signoff_record results_table
.PHONY: fault_record plots test signoff replay pending layout layout_plot

# Python packages that the project imports
PACKAGES := numpy scipy matplotlib pytest

setup:
	python3 -c "import $(subst $(space),$(comma) ,$(PACKAGES))" 2>/dev/null || \
	  python3 -m pip install --no-cache-dir --quiet $(PACKAGES)

# mixer at the typical corner, gain and power
typical: setup replay layout
	$(SIM) mixer --corner tt

# image-reject mode at the typical corner: gain, power and image rejection
ir_typical: setup layout
	signoff sim $(IR_CONFIG) irmixer irr --corner tt

# every bench at every corner
corners: replay layout
	for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do $(SIM) $$bench --corner $$corner || exit 1; done; \
	done

# crossing corners, outside CI; each bench's table is kept in runs/crossings
CROSSINGS        := ff_cold_reshigh ff_cold_reshigh_lowv ff_hot_lowv ss_cold_reslow ss_hot_reslow ss_hot_reshigh
CROSSING_BENCHES := oppoint loops testmode mixer
CROSSING_RUNS    := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),runs/crossings/$(c).$(b).md))

# netlists that a run in folder $(1) simulated, from its cells file
netlists = $$(grep -h '^\* laimix' $$(find $(1) -name cells.spice | head -1) | sed 's/^\* //' | paste -sd ';' | sed 's/;/; /g')
has_cells = test -n "$$(find $(1) -name cells.spice)" || { echo "no cells file under $(1)"; exit 1; }

crossings: replay layout $(CROSSING_RUNS)

runs/crossings/%.md: crossings/laimix_crossings.toml cells/*.sp benches/* layout/*.tcl
	@mkdir -p runs/crossings build
	signoff sim crossings/laimix_crossings.toml $(lastword $(subst ., ,$*)) \
	  --corner $(firstword $(subst ., ,$*)) $(if $(filter oppoint testmode,$(lastword $(subst ., ,$*))),--samples 30) \
	  --out build/crossings/$* > build/crossings.$*.log 2>&1 \
	  || { tail -5 build/crossings.$*.log; exit 1; }
	@$(call has_cells,build/crossings/$*)
	{ echo "# Crossing $(firstword $(subst ., ,$*)), bench $(lastword $(subst ., ,$*))"; echo; \
	  echo "Written by make crossings. Netlists: $(call netlists,build/crossings/$*)."; \
	  echo "In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,"; \
	  echo "delta, switching factor) come from replay devices in a companion deck, which"; \
	  echo "carry their own mismatch draws."; echo; \
	  cat build/crossings/$*/spec/table.md; echo; echo '```'; \
	  grep -E '^[a-z0-9_]+ [a-z0-9_]+( mismatch)?: ' build/crossings.$*.log | tr ',' '\n'; echo '```'; } > $@

# IF offset samples with and without the replay deck, outside CI
replay_record: layout runs/replay_independence.md

runs/replay_independence.md: crossings/laimix_replay.toml cells/*.sp benches/* layout/*.tcl
	@mkdir -p runs build
	signoff sim crossings/laimix_replay.toml testmode testmode_circuit --corner ss_cold --samples 30 \
	  --out build/replay > build/replay.log 2>&1 || { tail -5 build/replay.log; exit 1; }
	@$(call has_cells,build/replay)
	python3 benches/replay_record.py build/replay $@ \
	  "$(call netlists,build/replay)"

# two-tone IIP3 at tt on the schematic, outside CI; the iip3 bench reads the record
iip3: setup
	@mkdir -p runs build
	signoff sim crossings/laimix_iip3.toml twotone --corner tt --schematic --out build/iip3 \
	  > build/iip3.log 2>&1 || { tail -5 build/iip3.log; exit 1; }
	@$(call has_cells,build/iip3)
	grep '^twotone tt: ' build/iip3.log | tr ',' '\n'
	python3 -m benches.iip3 --write build/iip3

# input 1 dB compression at 1.43 GHz on transistors, outside CI; ss_cold,
# where the replica loop settles slowest, runs to 825 ns at the levels up to
# its compression point
COMPRESSION_LEVELS := -40,-30,-26,-23,-20,-17,-14,-11,-8,-5
COLD_LEVELS        := -40,-30,-26,-23,-20,-17,-14
COMPRESSION        := signoff sim crossings/laimix_compression.toml compression -j 8
COMPRESSION_FAST   := $(COMPRESSION) --at pin=$(COMPRESSION_LEVELS) --corner tt,ff_hot --out build/compression
COMPRESSION_COLD   := $(COMPRESSION) --at pin=$(COLD_LEVELS) --corner ss_cold --at stop=825e-9 --out build/compression_ss_cold

compression: layout runs/compression.md

runs/compression.md: crossings/laimix_compression.toml cells/*.sp layout/*.tcl benches/tb_compression.sp \
                     benches/compression_post.py benches/compression_record.py
	@mkdir -p runs build
	$(COMPRESSION_FAST) > build/compression.log 2>&1 || { tail -5 build/compression.log; exit 1; }
	$(COMPRESSION_COLD) > build/compression_ss_cold.log 2>&1 || { tail -5 build/compression_ss_cold.log; exit 1; }
	@$(call has_cells,build/compression)
	python3 benches/compression_record.py $@ "$(call netlists,build/compression)" \
	  "\`$(COMPRESSION_FAST)\`, \`$(COMPRESSION_COLD)\`" build/compression build/compression_ss_cold

# datasheet records, outside CI; each run's log is kept only when it passed
DATASHEET         := crossings/laimix_datasheet.toml
DATASHEET_SOURCES := cells/*.sp layout/*.tcl benches/*.sp $(filter-out benches/datasheet_records.py,$(wildcard benches/*.py))
DATASHEET_RECORDS := $(foreach c,$(CORNERS),runs/datasheet/gain_$(c).csv runs/datasheet/s11_$(c).csv) \
                     runs/datasheet/offset_ss_cold.csv
RECORD            := python3 -m benches.datasheet_records

datasheet_records: layout $(DATASHEET_RECORDS)

# keep each run's log, so that a record is rewritten without its run
.PRECIOUS: build/datasheet/%.log

build/datasheet/gainsweep_%.log: $(DATASHEET) $(DATASHEET_SOURCES) | layout
	@mkdir -p build/datasheet
	signoff sim $(DATASHEET) gainsweep --corner $* --out build/datasheet/gainsweep_$* > $@.part 2>&1 \
	  || { tail -5 $@.part; exit 1; }
	mv $@.part $@

build/datasheet/s11sweep_%.log: $(DATASHEET) $(DATASHEET_SOURCES) | layout
	@mkdir -p build/datasheet
	signoff sim $(DATASHEET) s11sweep --corner $* --out build/datasheet/s11sweep_$* > $@.part 2>&1 \
	  || { tail -5 $@.part; exit 1; }
	mv $@.part $@

# the offset samples run in parallel on every core that the shell allows
build/datasheet/offset.log: $(CONFIG) $(DATASHEET_SOURCES) | layout
	@mkdir -p build/datasheet
	signoff sim $(CONFIG) testmode --corner ss_cold --samples 30 --out build/datasheet/offset > $@.part 2>&1 \
	  || { tail -5 $@.part; exit 1; }
	mv $@.part $@

runs/datasheet/gain_%.csv: build/datasheet/gainsweep_%.log benches/datasheet_records.py
	$(RECORD) gain build/datasheet/gainsweep_$* $* $@

runs/datasheet/s11_%.csv: build/datasheet/s11sweep_%.log benches/datasheet_records.py
	$(RECORD) s11 build/datasheet/s11sweep_$* $* $@

runs/datasheet/offset_ss_cold.csv: build/datasheet/offset.log benches/datasheet_records.py
	$(RECORD) offset build/datasheet/offset ss_cold $@

# figures of the last sign-off run in build/signoff, kept in runs/signoff
signoff_record:
	python3 -m doc.signoff_record

# results table of doc/results.rst and README.md, from runs/signoff/rows.csv
results_table:
	python3 -m doc.results_table

# model and headroom with the replica fault planted in a copy, doc/fault_model.rst
fault_record: layout
	python3 -m doc.fault_record

# datasheet plots from the last sign-off run and the crossing records
plots: setup
	python3 -m doc.plot_datasheet

# every sign-off configuration: the whole mixer, each drawn block's own and
# the image-reject mode's
BLOCK_CONFIGS := signoff/laimix_core.toml signoff/laimix_replica.toml \
                 signoff/laimix_lobuf.toml signoff/laimix_ifbuf.toml
IR_CONFIG     := signoff/laimix_ir.toml
TIMED         := /usr/bin/time -f "%C: %e s wall, %U s user, %S s system"

# The whole mixer runs six jobs at a time while the four block
# configurations, a few minutes in all, and then the image-reject mode run
# one after another beside it two at a time. A start-up bench is one job
# that runs its four segments side by side, so while the whole mixer's
# start-up bench runs them, more runs than cores can be under way. With the
# whole mixer on all eight and the rest on three, its longest start-up
# segment took 12.2 minutes against 12 a run. Each run's log is printed
# whole when it ends, with its time line.
test: setup layout
	python3 -m pytest -q
	@mkdir -p build/ci
	@rm -f build/ci/*.log
	@( $(TIMED) signoff run -j 6 $(CONFIG) > build/ci/laimix.log 2>&1; echo $$? > build/ci/laimix.rc ) & \
	status=0; \
	for config in $(BLOCK_CONFIGS) $(IR_CONFIG); do \
	  log=build/ci/$$(basename $$config .toml).log; \
	  $(TIMED) signoff run -j 2 $$config > $$log 2>&1 || status=1; \
	  echo "== signoff run $$config"; cat $$log; \
	done; \
	wait; \
	echo "== signoff run $(CONFIG)"; cat build/ci/laimix.log; \
	[ "$$(cat build/ci/laimix.rc)" = 0 ] || status=1; \
	exit $$status

signoff: layout
	@for config in $(CONFIG) $(BLOCK_CONFIGS) $(IR_CONFIG); do signoff run $$config || exit 1; done

# replay devices follow the cell files
replay:
	python3 benches/make_replay.py

pending:
	@cat signoff/pending

# drawn blocks, Magic in batch; build/layout/NAME holds each block's .mag
# cells and GDS, a folder a block because the generated device cells of two
# scripts can share a name
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(addprefix layout_,$(DRAWN))

layout_%: layout/%.tcl
	rm -rf build/layout/$* && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*.log; exit 1; }

# PNG of the four drawn blocks for the datasheet
layout_plot: layout
	$(PYTHON_EXE) doc/plot_layout.py doc/laimix_blocks.png
