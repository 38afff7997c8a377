# quevra main job and checks

CARGO ?= cargo
QUEVRA := target/release/quevra
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

# Provisional unit-cell sizes until quevra size vm writes build/vm/sizing.toml
VM_SIZING := tests/cases/vm_sizing_provisional.toml

.PHONY: all check test views signoff clean

all: build/vm/vm_unit.gds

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

check: test signoff

clean:
	rm -rf build target
