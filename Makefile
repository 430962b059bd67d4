# make lock runs the transistor loop at tt, make check runs what CI runs

CORNER ?= tt
CONFIG := signoff/fenring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH ?= tclsh

.PHONY: setup lock check test cases signoff pending margins doubled vco drift power loop model system pump logic reset monitor flow flow-image noise-plot datasheet-plots divider-char pump-char ring-noise bank-step crossings mismatch clean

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

# rewrites the waveform cases of the tests, which tests/cases.test compares
cases:
	$(TCLSH) tests/cases/generate.tcl
	$(TCLSH) tests/cases/pulses.tcl

# every configuration runs whole, and one failure fails the target after all have run
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# margins of the rows held at both wire loads, from the last sign-off run
VALUES ?= build/signoff/fenring/spec/values.csv build/signoff/fenring-doubled/spec/values.csv
margins:
	$(TCLSH) tools/margins.tcl $(VALUES)

# the project's doubled-load rows, and both runs of the closed loop
# with every wire load doubled at every corner, outside CI; sign-off makes the loop at tt alone
doubled:
	signoff run doubled/fenring-doubled.toml --only spec
	FENRING_LOOP_CHECK=1 signoff sim $(CONFIG) loop --corner tt --at cwire=3e-16 --out build/doubled_tt
	FENRING_LOOP_CHECK=1 signoff sim $(CONFIG) loop --corner ss --at cwire=3e-16 --out build/doubled_ss
	FENRING_LOOP_CHECK=1 signoff sim $(CONFIG) loop --corner ff --at cwire=3e-16 --out build/doubled_ff

vco drift power loop model system pump:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the logic benches run at one corner only
logic reset monitor flow:
	signoff sim $(CONFIG) $@

# picture of the routed logic from the GDS of a flow run, by default a direct run of benches/flow.tcl
FLOW_RUN ?= build/flow
PYTHON_EXE ?= python3
flow-image:
	$(PYTHON_EXE) tools/flow_image.py $(FLOW_RUN)/orfs/results/asap7/fenring_ctrl/base/6_final.gds doc/flow_routed.png

# tuning curves and lock transient of the datasheet, from the folders of a sign-off run, outside CI
SPEC ?= build/signoff/fenring/spec
datasheet-plots:
	build/venv/bin/python3 model/plot_datasheet.py tuning doc/tuning_curves.png \
		"vco bench, bands 0 (dark) to 15 (light); the shaded span is 4.0 to 6.0 GHz (schematic)" \
		"$(SPEC)/vco/tt/command.log:0.7:tt, 0.70 V, 25 C" "$(SPEC)/vco/ss/command.log:0.665:ss, 0.665 V, 125 C" \
		"$(SPEC)/vco/ff/command.log:0.735:ff, 0.735 V, -40 C"
	build/venv/bin/python3 model/plot_datasheet.py lock doc/lock_transient_tt.png \
		"loop bench, tt, settling run from the presets, 5.0 GHz (schematic)" $(SPEC)/loop/tt/settling.txt 0.7

divider-char:
	$(TCLSH) benches/divider_char.tcl $(CORNER)

pump-char:
	$(TCLSH) benches/pump_char.tcl $(CORNER)

# phase noise by source from a model run's budget.json (the last direct run at CORNER by default), outside CI
BUDGET ?= build/bench/model-$(CORNER)-1.5e-16/budget.json
noise-plot:
	build/venv/bin/python3 model/plot_noise.py $(BUDGET) build/phase_noise_$(CORNER).png \
		"model bench, $(CORNER), 6.0 GHz, N = 24 (model estimate)"

ring-noise:
	$(TCLSH) benches/ringnoise.tcl $(CORNER)

# the ring's frequency against time after a band change and after a start, outside CI
bank-step:
	$(TCLSH) benches/bankstep.tcl $(CORNER)

# each block's shortest bench at the corner crossings, outside CI; writes doc/crossings.md
BLOCKS ?= model pump drift vco
CROSSINGS ?= slow_cold fast_hot_low fast_cold_low passives_slow passives_fast
crossings: setup
	$(TCLSH) tools/crossings.tcl -blocks "$(BLOCKS)" -crossings "$(CROSSINGS)"

# ten fixed mismatch seeds on the detector and on the oscillator's bands and gain, outside CI;
# sign-off runs their end bands and the loop gain of every seed (PARTS="ends gain")
PARTS ?=
mismatch:
	$(TCLSH) benches/mismatch.tcl $(CORNER) $(PARTS)

clean:
	rm -rf build
