# quevra main job and checks

CARGO ?= cargo
QUEVRA := target/release/quevra
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

# Provisional unit-cell sizes until quevra size vm writes build/vm/sizing.toml
VM_SIZING := tests/cases/vm_sizing_provisional.toml

# Every MOS corner at the default temperatures and lengths
CORNERS := mos_tt,mos_ss,mos_ff,mos_sf,mos_fs
TABLES := build/gmid/tables.stamp

.PHONY: all check test tables views signoff clean

all: $(TABLES) build/vm/vm_unit.gds

$(TABLES): $(QUEVRA)
	$(QUEVRA) char --device sg13_lv_nmos,sg13_lv_pmos --corners $(CORNERS) --out build/gmid
	touch $@

# characterise again, whatever is in build/
tables: $(QUEVRA)
	rm -rf build/gmid
	$(MAKE) $(TABLES)

$(QUEVRA): $(SOURCES)
	$(CARGO) build --release --locked

build/vm/vm_unit.gds: $(QUEVRA) $(VM_SIZING)
	$(QUEVRA) tile vm --cell unit --sizing $(VM_SIZING) --out build/vm

# rebuild every view from source, whatever is in build/
views: $(QUEVRA)
	rm -rf build/vm
	$(QUEVRA) tile vm --cell unit --sizing $(VM_SIZING) --out build/vm

test:
	$(CARGO) test --release --locked

# sign off both blocks; a FAIL of either fails the target
signoff: views
	status=0; \
	for block in vm tia; do \
		signoff run signoff/$$block.toml || status=1; \
	done; \
	exit $$status

check: test tables signoff

clean:
	rm -rf build target
