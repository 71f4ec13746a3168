# Mitlux build and checks

SIGNOFF ?= signoff
CONFIG := signoff/mitlux.toml

.PHONY: all sequencer layout extract channel pwm crossings flow records curves plots test tests signoff clean

all: sequencer

# compiled RTL for ngspice's d_cosim
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# channel bench at the typical corner, printing its figures
channel: sequencer extract
	$(SIGNOFF) sim $(CONFIG) channel --corner tt_3v3_27c

# PWM light over its phase in the window, at every corner
pwm: sequencer extract
	@for corner in tt_3v3_27c ss_3v0_m40c ff_3v6_125c; do \
		$(SIGNOFF) sim $(CONFIG) pwm_phase --corner $$corner --out build/signoff/pwm_$$corner || exit 1; \
	done

# each block's shortest bench once at the crossings, outside CI
crossings: sequencer extract
	tclsh crossings/run.tcl

# sequencer through the stock OpenROAD flow, printing its figures
flow:
	tclsh flow/run.tcl

# model records too long for CI, written to doc/model_records.rst
records: sequencer extract
	tclsh model/records.tcl

# dark-current shift on transistors at three temperatures, for the datasheet
curves: sequencer extract
	$(SIGNOFF) sim curves/curves.toml dark_curve --corner tt_3v3_27c --at temp=-40,27,125 \
		--at dark_step=1n,2n,5n,10n,20n --out build/curves

# datasheet curves from the last sign-off run, the model records and the curves
plots:
	$(PLOT_PYTHON) doc/plots.py build/signoff/mitlux build/model_records build/curves doc

# drawn core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
PLOT_PYTHON ?= python3

layout:
	mkdir -p build/layout
	rm -f build/layout/core.gds
	$(MAGIC) layout/ota_n.tcl </dev/null
	$(MAGIC) layout/opamp_s2d.tcl </dev/null
	$(MAGIC) layout/core.tcl </dev/null
	$(PYTHON_EXE) layout/extblock.py build/layout/core.gds

# extracted core with its fingers merged, as the whole-channel benches simulate it
extract: layout
	$(SIGNOFF) extract signoff/core.toml core
	tclsh layout/merge_fingers.tcl build/extracted/core.spice build/extracted/core_merged.spice

# project tests, then the whole sign-off run on every configuration
test: tests signoff

tests:
	tclsh tests/all.tcl

# The drawn core's configuration keeps three cores busy for three minutes, so it
# runs beside the channel's, whose first minutes leave room.
signoff: sequencer extract
	@mkdir -p build/logs
	@echo "signoff run signoff/core.toml, beside the channel (log in build/logs/signoff_core.log)"
	@$(SIGNOFF) run signoff/core.toml > build/logs/signoff_core.log 2>&1 & core=$$!; \
	echo "signoff run signoff/mitlux.toml"; \
	$(SIGNOFF) run signoff/mitlux.toml; channel=$$?; \
	wait $$core; drawn=$$?; \
	echo "signoff run signoff/core.toml"; cat build/logs/signoff_core.log; \
	test $$channel -eq 0 && test $$drawn -eq 0

clean:
	rm -rf build
