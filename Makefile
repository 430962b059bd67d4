# make lock runs the transistor loop at tt, make check runs what CI runs

CORNER ?= tt
CONFIG := signoff/fenring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH ?= tclsh

.PHONY: setup lock check test signoff pending vco drift power loop pump divider-char pump-char clean

setup:
	tools/setup

lock: setup
	signoff sim $(CONFIG) loop --corner tt

check: setup pending test signoff

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || true

test:
	$(TCLSH) tests/all.tcl

# every configuration runs whole, and one failure fails the target after all have run
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

vco drift power loop pump:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

divider-char:
	$(TCLSH) benches/divider_char.tcl $(CORNER)

pump-char:
	$(TCLSH) benches/pump_char.tcl $(CORNER)

clean:
	rm -rf build
