# quevra main job and checks

CARGO ?= cargo
QUEVRA := target/release/quevra
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

# Every MOS corner at the default temperatures and lengths
CORNERS := mos_tt,mos_ss,mos_ff,mos_sf,mos_fs
TABLES := build/gmid/tables.stamp
VM_SPEC := specs/vm.toml
VM_LIMITS := signoff/vm.limits.toml
VM_WIRING := specs/vm_wiring.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all check test pytest tables views opcheck fftcheck layoutcheck signoff clean

all: build/vm/vm.spice

$(QUEVRA): $(SOURCES)
	$(CARGO) build --release --locked

$(TABLES): $(QUEVRA)
	$(QUEVRA) char --device sg13_lv_nmos,sg13_lv_pmos --fingers 2,1,0.3 --corners $(CORNERS) --out build/gmid
	touch $@

# size with the wiring extracted from the drawn array (make wiring writes it)
build/vm/sizing.toml: $(QUEVRA) $(TABLES) $(VM_SPEC) $(VM_LIMITS) $(VM_WIRING)
	$(QUEVRA) size vm --spec $(VM_SPEC) --wiring $(VM_WIRING)

build/vm/vm.spice: build/vm/sizing.toml
	$(QUEVRA) tile vm --out build/vm

# characterise, size and draw again, whatever is in build/
tables: $(QUEVRA)
	rm -rf build/gmid
	$(MAKE) $(TABLES)

views: tables
	rm -rf build/vm
	$(MAKE) build/vm/vm.spice

test:
	$(CARGO) test --release --locked

# Python for the benches' post-processing and its tests
$(VENV)/stamp: benches/requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r benches/requirements.txt
	touch $@

pytest: $(VENV)/stamp
	$(PYTHON) -m pytest -q tests/bench

opcheck: views
	$(QUEVRA) opcheck vm

fftcheck: views
	$(QUEVRA) fftcheck vm

layoutcheck: views
	$(QUEVRA) layoutcheck vm

# Wiring of the drawn array, from its extracted netlist. The extraction logs
# go to a folder of their own, because signoff empties its --out folder first.
VM_ARRAY := build/vm/vm_array.gds build/vm/vm_array.spice
VM_ARRAY_NETLIST := build/extracted/vm_array.spice
EXTRACT_ARRAY := rm -f $(VM_ARRAY_NETLIST) && signoff extract signoff/vm.toml vm_array --out build/signoff/vm_array.extract

.PHONY: wiring wiringcheck

$(VM_ARRAY): build/vm/vm.spice

# write the committed wiring file
wiring: $(QUEVRA) $(VM_ARRAY)
	$(EXTRACT_ARRAY)
	$(QUEVRA) wiring vm --netlist $(VM_ARRAY_NETLIST) --out $(VM_WIRING)

# extract again and hold each worst value within 3 % of the committed file
wiringcheck: views
	$(EXTRACT_ARRAY)
	$(QUEVRA) wiring vm --netlist $(VM_ARRAY_NETLIST) --out build/vm/wiring.toml --against $(VM_WIRING)

# sign off both blocks; a FAIL of either fails the target
signoff: views $(VENV)/stamp
	status=0; \
	for block in vm tia; do \
		signoff run signoff/$$block.toml || status=1; \
	done; \
	exit $$status

check: test pytest opcheck fftcheck layoutcheck wiringcheck signoff

clean:
	rm -rf build target
