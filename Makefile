# fenring: make lock runs the transistor loop at tt, make check runs what CI runs

CORNER ?= tt
CONFIG := signoff/fenring.toml
TCLSH ?= tclsh

.PHONY: lock check test signoff vco drift power loop divider-char pump-char clean

lock:
	signoff sim $(CONFIG) loop --corner tt

check: test signoff

test:
	$(TCLSH) tests/all.tcl

signoff:
	signoff run $(CONFIG)

vco drift power loop:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

divider-char:
	$(TCLSH) benches/divider_char.tcl $(CORNER)

pump-char:
	$(TCLSH) benches/pump_char.tcl $(CORNER)

clean:
	rm -rf build
