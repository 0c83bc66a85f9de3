# The packages pinned in requirements.txt, once .ci/run has built build/venv, serve the benches
# that signoff starts as well as the targets here.
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON ?= python3
CONFIG := signoff/revel_duty.toml
LONG := benches/long/revel_duty_long.toml
N ?= 13
CORNER ?= tt
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist loop benches model logic dcc dcc-mismatch settle cycles crossings trim-mc unit test signoff \
	noise noise-check wires datasheet clean

all: netlist

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc tools/netlist.py
	$(PYTHON) tools/netlist.py $<

# WIRE LOAD AND TABLE
# CWIRE replaces the corner's wire load on every net in make loop and make benches, and CP_TABLE the
# cp_code table that the model, the benches and the logic in Icarus read (REVEL_CP_TABLE). Both are
# empty by default, which leaves the corner's load and rtl/cp_table_pkg.sv.
CWIRE ?=
CP_TABLE ?=
SET_CWIRE = $(if $(CWIRE), --set cwire=$(CWIRE))
TABLE_ENV = $(if $(CP_TABLE),REVEL_CP_TABLE=$(CP_TABLE) )

# WHOLE LOOP
# The model bench again, going on to the whole transistor loop from the product's own start (the
# band the search keeps, vctrl held at the release level until cp_en rises) and the comparison.
# The signoff loop bench starts halfway to the release level to stay inside one CI run's cap.
loop: netlist
	$(TABLE_ENV)SIGNOFF_N=$(N) $(PYTHON) benches/model/model_bench.py --corner $(CORNER)$(SET_CWIRE) --loop --share 1 \
	  --rundir build/run/loop-product-$(CORNER)-n$(N)$(if $(CWIRE),-cwire$(CWIRE))

# BLOCK BENCHES AND MODEL
# benches writes the parameters that the model reads.
benches: netlist
	$(TABLE_ENV)$(PYTHON) benches/model/model_bench.py --corner $(CORNER)$(SET_CWIRE) --write build/params_$(CORNER).json

model: netlist
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff-model-$(CORNER)

# LOGIC
logic:
	signoff sim $(CONFIG) logic reset --out build/signoff-logic

# LOOP ON TRANSISTORS AT ONE CORNER (CI runs every corner)
settle: netlist
	signoff sim $(CONFIG) loop_settle --corner $(CORNER) --out build/signoff-settle-$(CORNER)

cycles: netlist
	signoff sim $(CONFIG) loop_cycles --corner $(CORNER) --out build/signoff-cycles-$(CORNER) -j 2

# CORRECTOR
# The corrector at one corner and both output frequencies, and its mismatch run. SEEDS=4 runs the
# four seeds side by side as CI's dcc_mismatch bench, and more seeds run in the long configuration.
dcc: netlist
	signoff sim $(CONFIG) dcc --corner $(CORNER) --out build/signoff-dcc-$(CORNER) -j 2

SEEDS ?= 50
dcc-mismatch: netlist
	if [ "$(SEEDS)" = 4 ]; then \
	  signoff sim $(CONFIG) dcc_mismatch --corner tt --out build/signoff-dcc-mismatch; \
	else \
	  signoff sim $(LONG) dcc_mismatch_long --corner tt -D seeds=$(SEEDS) --out build/signoff-dcc-mismatch; \
	fi

# The trim at ss with the comparator's input pair shifted by +-2 vtsigma, against the drawn pair.
.PHONY: dcc-offset-case
dcc-offset-case: netlist
	signoff sim $(LONG) comparator_offset --corner ss --out build/signoff-dcc-offset-case

crossings: netlist
	$(PYTHON) benches/crossings/run.py -j 2

# TRIM MONTE CARLO (model)
# The untrimmed sigma is the operating-point estimate of benches/dcc/offset_estimate.py (20 seeds, tt);
# the DAC step comes from the parameter file that make benches writes for the corner.
TRIM_SIGMA_PCT ?= 0.95
build/params_%.json: $(NETLISTS)
	$(PYTHON) benches/model/model_bench.py --corner $* --write $@

trim-mc: build/params_$(CORNER).json
	$(PYTHON) -m revel.trim --params $< --sigma-pct $(TRIM_SIGMA_PCT)

# TESTS
unit:
	$(PYTHON) -m pytest -q tests benches

signoff: netlist
	signoff run $(CONFIG)

test: netlist unit signoff

# JITTER ESTIMATE
# The CI noise bench at tt, then the phase-noise plot from the densities it leaves in its run folder.
# noise-check runs the ring alone with seeded noise currents for its period jitter.
NOISE_RUN := build/signoff-noise
noise: netlist
	signoff sim $(CONFIG) noise --corner tt --out $(NOISE_RUN)
	$(PYTHON) tools/plot_noise.py $(NOISE_RUN)/spec/noise/tt/noise_table.json \
	  --label "make noise on $$(git rev-parse --short HEAD), estimate from impulse sensitivity and .noise (schematic, loop model)"

noise-check: netlist
	$(PYTHON) benches/noise/seeded.py --rundir build/run/noise-seeded

# WIRE LOAD DOUBLED
# Run after a whole signoff run (make signoff or bash .ci/run), whose report is the baseline. The
# model bench measures the blocks at tt with every wire load doubled and revel/cp_table.py chooses
# the cp_code table from that ring. Every bench that a spec row reads then runs at its rows' corners
# with that load and table, and the whole loop from the product's start at tt, N = 13, runs at both
# loads. tools/wires.py writes doc/wires.md and fails on a missing figure or a row that the doubled
# load breaks. JOBS is the size of signoff's pool, and a few benches start more than one ngspice
# process within one place of it (dcc_mismatch four, ring and ring_mismatch two). The runs cost
# about 210 CPU minutes. The loops are started with plain make, not $(MAKE), so that make -n wires
# neither runs nor records them.
WIRES := build/wires
WIRES_CWIRE := 0.30e-15
BASELINE := build/signoff/revel_duty
BASELINE_COMMIT ?= $(shell git rev-parse --short HEAD)
JOBS ?= 4
WIRES_TOOL := $(PYTHON) tools/wires.py

# make -j 3 wires runs the benches and both loops side by side once the table is chosen.
.PHONY: wires-table wires-sim wires-loop wires-loop-baseline
wires: wires-sim wires-loop wires-loop-baseline
	$(WIRES_TOOL) report --baseline $(BASELINE) --baseline-commit $(BASELINE_COMMIT) --params $(WIRES)/params \
	  --table $(WIRES)/cp_table_pkg.sv --run $(WIRES)/sim --loop $(WIRES)/loop --loop-baseline $(WIRES)/loop-baseline \
	  --out doc/wires.md

wires-table: netlist
	@$(WIRES_TOOL) check $(BASELINE)
	rm -rf $(WIRES)
	$(WIRES_TOOL) record $(WIRES)/params -- $(PYTHON) benches/model/model_bench.py --corner tt \
	  --set cwire=$(WIRES_CWIRE) --rundir $(WIRES)/params/run --write $(WIRES)/params_tt.json
	$(PYTHON) revel/cp_table.py $(WIRES)/params_tt.json --out $(WIRES)/cp_table_pkg.sv

wires-sim: wires-table
	$(WIRES_TOOL) record --keep-going $(WIRES)/sim -- env REVEL_CP_TABLE=$(WIRES)/cp_table_pkg.sv \
	  signoff sim $(CONFIG) $$($(WIRES_TOOL) benches) --at cwire=$(WIRES_CWIRE) -j $(JOBS) --out $(WIRES)/sim/signoff

wires-loop: wires-table
	$(WIRES_TOOL) record --keep-going $(WIRES)/loop -- make --no-print-directory loop N=13 CORNER=tt \
	  CWIRE=$(WIRES_CWIRE) CP_TABLE=$(WIRES)/cp_table_pkg.sv

wires-loop-baseline: wires-table
	$(WIRES_TOOL) record --keep-going $(WIRES)/loop-baseline -- make --no-print-directory loop N=13 CORNER=tt \
	  CWIRE= CP_TABLE=

# NOT BUILT YET
datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build

# ARGUMENT CHECKS
# Made while the makefile is read, so that a wrong N, CORNER or SEEDS stops make with one line
# before any netlist or simulation starts.
CORNER_GOALS := loop benches model settle cycles dcc trim-mc
N_GOALS := loop
SEEDS_GOALS := dcc-mismatch
DIGITS := 0 1 2 3 4 5 6 7 8 9
one_word = $(filter 1,$(words $(1)))
one_of = $(and $(call one_word,$(1)),$(filter $(2),$(1)))
strip_digits = $(if $(2),$(call strip_digits,$(subst $(firstword $(2)),,$(1)),$(wordlist 2,10,$(2))),$(1))
positive_whole = $(and $(call one_word,$(1)),$(if $(call strip_digits,$(1),$(DIGITS)),,$(subst 0,,$(1))))

ifneq ($(filter $(N_GOALS),$(MAKECMDGOALS)),)
ifeq ($(call one_of,$(N),8 9 10 11 12 13),)
$(error N must be 8, 9, 10, 11, 12 or 13, not '$(N)')
endif
endif

ifneq ($(filter $(CORNER_GOALS),$(MAKECMDGOALS)),)
ifeq ($(call one_of,$(CORNER),tt ss ff),)
$(error CORNER must be tt, ss or ff, not '$(CORNER)')
endif
endif

PARAMS_CORNERS := $(patsubst build/params_%.json,%,$(filter build/params_%.json,$(MAKECMDGOALS)))
ifneq ($(filter-out tt ss ff,$(PARAMS_CORNERS)),)
$(error build/params_CORNER.json takes CORNER tt, ss or ff, not '$(filter-out tt ss ff,$(PARAMS_CORNERS))')
endif

ifneq ($(filter $(SEEDS_GOALS),$(MAKECMDGOALS)),)
ifeq ($(call positive_whole,$(SEEDS)),)
$(error SEEDS must be a positive whole number, not '$(SEEDS)')
endif
endif
