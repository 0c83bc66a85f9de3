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

.PHONY: all netlist loop benches model logic dcc dcc-mismatch settle cycles crossings unit test signoff \
	noise wires datasheet clean

all: netlist

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc tools/netlist.py
	$(PYTHON) tools/netlist.py $<

# WHOLE LOOP
loop: netlist
	signoff sim $(CONFIG) loop --corner $(CORNER) --at n=$(N)

# BLOCK BENCHES AND MODEL
# benches writes the parameters that the model reads; model adds the transistor phase step.
benches: netlist
	$(PYTHON) benches/model/model_bench.py --corner $(CORNER) --write build/params_$(CORNER).json

model: netlist
	$(PYTHON) benches/model/model_bench.py --corner $(CORNER) --loop

# LOGIC
logic:
	signoff sim $(CONFIG) logic reset --out build/signoff-logic

# LONG RUNS (outside CI)
dcc: netlist
	signoff sim $(LONG) dcc --corner $(CORNER) --out build/signoff-dcc

dcc-mismatch: netlist
	signoff sim $(LONG) dcc_mismatch --corner tt --out build/signoff-dcc-mismatch

settle: netlist
	signoff sim $(LONG) loop_settle --corner $(CORNER) --out build/signoff-settle

cycles: netlist
	signoff sim $(LONG) loop_cycles --corner $(CORNER) --out build/signoff-cycles

crossings: netlist
	$(PYTHON) benches/crossings/run.py -j 2

# TESTS
unit:
	$(PYTHON) -m pytest -q tests benches

signoff: netlist
	signoff run $(CONFIG)

test: netlist unit signoff

# NOT BUILT YET
noise wires datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
