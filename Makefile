# The packages pinned in requirements.txt, once .ci/run has built build/venv, serve the benches
# that signoff starts as well as the targets here.
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON ?= python3
CONFIG := signoff/revel_duty.toml
N ?= 13
CORNER ?= tt
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist loop unit test signoff benches model noise logic wires datasheet clean

all: netlist

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc tools/netlist.py
	$(PYTHON) tools/netlist.py $<

# WHOLE LOOP
loop: netlist
	signoff sim $(CONFIG) loop --corner $(CORNER) --at n=$(N)

# TESTS
unit:
	$(PYTHON) -m pytest -q tests benches

signoff: netlist
	signoff run $(CONFIG)

test: netlist unit signoff

# NOT BUILT YET
benches model noise logic wires datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
