# Mitlux build and checks

SIGNOFF ?= signoff
CONFIG := signoff/mitlux.toml

.PHONY: all sequencer channel pwm crossings test tests signoff clean

all: sequencer

# compiled RTL for ngspice's d_cosim
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# channel bench at the typical corner, printing its figures
channel: sequencer
	$(SIGNOFF) sim $(CONFIG) channel --corner tt_3v3_27c

# PWM light against the phase of the sample edge, at every corner
pwm: sequencer
	@for corner in tt_3v3_27c ss_3v0_m40c ff_3v6_125c; do \
		$(SIGNOFF) sim $(CONFIG) pwm_phase --corner $$corner --out build/signoff/pwm_$$corner || exit 1; \
	done

# each block's shortest bench once at the crossings, outside CI
crossings: sequencer
	tclsh crossings/run.tcl

# project tests, then the whole sign-off run on every configuration
test: tests signoff

tests:
	tclsh tests/all.tcl

signoff: sequencer
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
