PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export PYTHON_EXE ?= /opt/eda/bin/python3
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS = $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl flow logic lvs gds layout layout-rules core table reference crossings model-runs offset-samples plots test test-scripts test-rtl signoff pending clean

all: rtl lvs gds

# TOOLS
setup:
	@scripts/check_tools.sh

# LOGIC
# The power bench's gate-level counter is the routed block, clock tree included. The flow
# runs as far as its routed database, and the netlist is copied out to build/rtl.
COUNTER_PORTS = clk d rst rst_n mutual length threshold count touch ready

rtl: build/rtl/window_counter.vvp build/rtl/window_counter_gates.sp build/model/model_table.vvp

build/rtl/window_counter.vvp: rtl/window_counter.sv | setup
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/rtl/window_counter_routed.v: rtl/window_counter.sv $(wildcard flow/*) | setup
	@mkdir -p $(@D)
	flow/run.sh netlist $@

build/rtl/window_counter_gates.json: build/rtl/window_counter_routed.v scripts/counter_netlist.tcl
	TMPDIR=/tmp LIBERTY=$(LIBERTY) NETLIST=$< JSON=$@ yosys -q -l build/rtl/netlist.log -c scripts/counter_netlist.tcl > /dev/null

build/rtl/window_counter_gates.sp: build/rtl/window_counter_gates.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< window_counter $(STDCELL)/spice/sg13g2_stdcell.spice $@ $(COUNTER_PORTS)

# ROUTED COUNTER
# The kit's stock OpenROAD flow, then timing at slow and fast and the violation count
flow: | setup
	flow/run.sh

# CHANNEL MODEL
# The count table takes every parameter as a plusarg (+cs0=... +offset=... +avdd=...).
build/model/model_table.vvp: model/channel_model.sv model/readout_model.sv model/model_table.sv rtl/window_counter.sv | setup
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The self-checking bench and the reset test, which build their own copies
logic: | setup
	sh benches/logic.sh

# LVS SOURCES OF THE DRAWN BLOCKS
# The hand-written schematics less their estimated wire loads
lvs: build/lvs/sampler.sp build/lvs/comparator.sp

build/lvs/sampler.sp: spice/sampler.sp spice/csbank.sp spice/tgate.sp scripts/lvs_source.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/lvs_source.py $@ spice/sampler.sp spice/csbank.sp spice/tgate.sp

build/lvs/comparator.sp: spice/comparator.sp scripts/lvs_source.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/lvs_source.py $@ spice/comparator.sp

# DRAWN CORE
# The GDS and its pictures are built here and never committed.
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
# The kit's cell library writes each of its cells' preprocessed source under a fixed name in
# the temp folder and removes it once loaded, so two layout builds at once (the planted
# faults' copies) can remove each other's files: each run gets a temp folder of its own.
klayout_run = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) $(1); status=$$?; rm -rf $$tmp; exit $$status
GDS = build/layout/sampler.gds build/layout/comparator.gds
gds: $(GDS)
layout: build/layout/sampler.png build/layout/comparator.png

$(GDS) &: layout/core.py layout/sampler_cell.py layout/comparator_cell.py
	$(call klayout_run,-r layout/core.py -rd folder=build/layout)

build/layout/%.png: build/layout/%.gds layout/render.py
	$(call klayout_run,-r layout/render.py -rd gds=$< -rd png=$@)

# The two rules that the kit's deck checks differently, measured on both drawn cells
layout-rules: $(GDS)
	for cell in sampler comparator; do \
	    $(PYTHON_EXE) scripts/check_latchup.py build/layout/$$cell.gds $$cell && \
	    $(PYTHON_EXE) scripts/check_wide_spacing.py build/layout/$$cell.gds $$cell || exit 1; \
	done

core: rtl gds lvs layout-rules
	MODEL_JOBS=$(call model_jobs,$(CORES)) signoff run signoff/core.toml \
	    -j $(shell expr $(CORES) / $(call model_jobs,$(CORES)))

# MAIN JOB: the channel at typical, printing its count table
table: rtl
	signoff sim signoff/taycap.toml table --corner tt

# REFERENCE WINDOW
# The table deck cut to its first window at tt. Run it with nothing else on the machine:
# its time scales CI's budget. The count figures fail, as a table needs four windows.
reference: rtl
	-signoff sim signoff/taycap.toml table --corner tt --at table_windows=1 --out build/reference > build/reference.log 2>&1
	$(PYTHON) scripts/run_times.py build/reference --reference 125 | grep -E '^\| \. \| table'

# CROSSINGS OF THE SPECIFICATION'S RANGES
# Run by hand, never in CI: about two hours of one core. Three ngspice runs at a time.
# doc/crossings.md is written from the report even when a row fails, and the target
# then fails with signoff.
CROSSINGS_JOBS ?= 3

crossings: rtl
	@status=0; signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS) || status=$$?; \
	$(PYTHON) scripts/crossings_doc.py build/signoff/crossings/report.json doc/crossings.md \
	    --command "make crossings" || status=1; exit $$status

# DATASHEET FIGURES
# The model bench on the drawn core at each corner (by hand, outside CI, the three corners
# at once from three cores up), then the plots and the count tables that doc/datasheet.md
# shows. OFFSET_RUN is a signoff sim of the offset bench over its mismatch samples.
MODEL_RUNS = build/signoff/model_*
OFFSET_RUN = build/signoff/offset_samples
model-runs: rtl lvs gds
	for corner in tt slow fast; do \
	    MODEL_JOBS=$(call model_jobs,$(CORES)) signoff sim signoff/core.toml model --corner $$corner \
	        -j 1 --out build/signoff/model_$$corner $(if $(SERIAL),;,&) \
	done; wait

offset-samples: rtl
	signoff sim signoff/taycap.toml offset --out $(OFFSET_RUN)

plots:
	@test -n "$(RUN_NAME)" || { echo "make plots RUN_NAME='the run that made the model tables'"; exit 1; }
	$(PYTHON) scripts/plots.py '$(MODEL_RUNS)' $(OFFSET_RUN) doc
	$(PYTHON) scripts/count_tables.py '$(MODEL_RUNS)' "$(RUN_NAME)" doc/count_tables.md

# TESTS
# The project's own tests, then every signoff configuration in full.
test: rtl lvs gds test-scripts test-rtl layout-rules
	$(MAKE) signoff

test-scripts:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-rtl: build/rtl/window_counter.vvp
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/counter_smoke.vvp tests/cases/counter_smoke.sv rtl/window_counter.sv
	vvp -n build/rtl/counter_smoke.vvp | tee build/rtl/counter_smoke.log
	grep -q '^counter_smoke: pass' build/rtl/counter_smoke.log

# SIGN-OFF
# From three cores up the three configurations run side by side: the core configuration on
# a third of the cores (rounded up), the mutual mode's on a third (rounded, at least one)
# and the schematic one on the rest of the cores and one more. The schematic
# configuration's power bench comes after its other locked rows, so its share sets how
# early its longest single run starts, and the mutual rows are a few long runs that must
# all start at once; the mutual bench's column scan is two ngspice runs that signoff counts
# as one. So on 8 cores up to 13 ngspice runs share them: a schedule of CI's measured runs
# ends soonest so (README, Run time). On fewer than three cores they run one after the
# other on every core. The model bench runs its own decks in parallel while signoff counts
# it as one run, so its runs a corner times signoff's runs must fit the core share. Each
# configuration's output is printed once all have ended.
CORES := $(shell nproc)
SERIAL := $(shell [ $(CORES) -lt 3 ] && echo yes)
CORE_SHARE := $(if $(SERIAL),$(CORES),$(shell expr \( $(CORES) + 2 \) / 3))
MUTUAL_JOBS := $(if $(SERIAL),$(CORES),$(shell expr \( $(CORES) + 1 \) / 3 \| 1))
TAYCAP_JOBS := $(if $(SERIAL),$(CORES),$(shell expr $(CORES) - $(CORE_SHARE) + 1))
model_jobs = $(shell expr $(1) / 3 \| 1)
MODEL_JOBS := $(call model_jobs,$(CORE_SHARE))
CORE_JOBS := $(shell expr $(CORE_SHARE) / $(MODEL_JOBS))

signoff: rtl lvs gds
	@mkdir -p build
	@pids=""; status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); jobs=$(TAYCAP_JOBS); \
	    if [ $$name = core ]; then jobs=$(CORE_JOBS); fi; \
	    if [ $$name = mutual ]; then jobs=$(MUTUAL_JOBS); fi; \
	    MODEL_JOBS=$(MODEL_JOBS) signoff run $$config -j $$jobs > build/$$name.signoff.log 2>&1 & \
	    if [ -n "$(SERIAL)" ]; then wait $$! || status=1; else pids="$$pids $$!"; fi; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
