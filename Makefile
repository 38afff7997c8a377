# quevra main job and checks

CARGO ?= cargo
QUEVRA := target/release/quevra
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

# Every MOS corner at the default temperatures and lengths
CORNERS := mos_tt,mos_ss,mos_ff,mos_sf,mos_fs
TABLES := build/gmid/tables.stamp
VM_SPEC := specs/vm.toml
VM_LIMITS := signoff/vm.limits.toml

.PHONY: all check test tables views opcheck signoff clean

all: build/vm/vm.spice

$(QUEVRA): $(SOURCES)
	$(CARGO) build --release --locked

$(TABLES): $(QUEVRA)
	$(QUEVRA) char --device sg13_lv_nmos,sg13_lv_pmos --fingers 2,1,0.3 --corners $(CORNERS) --out build/gmid
	touch $@

build/vm/sizing.toml: $(QUEVRA) $(TABLES) $(VM_SPEC) $(VM_LIMITS)
	$(QUEVRA) size vm --spec $(VM_SPEC)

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

opcheck: views
	$(QUEVRA) opcheck vm

# sign off both blocks; a FAIL of either fails the target
signoff: views
	status=0; \
	for block in vm tia; do \
		signoff run signoff/$$block.toml || status=1; \
	done; \
	exit $$status

check: test opcheck signoff

clean:
	rm -rf build target
