# Mitlux build and checks

SIGNOFF ?= signoff
CONFIG := signoff/mitlux.toml

.PHONY: all sequencer layout channel pwm crossings test tests signoff clean

all: sequencer

# compiled RTL for ngspice's d_cosim
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# channel bench at the typical corner, printing its figures
channel: sequencer layout
	$(SIGNOFF) sim $(CONFIG) channel --corner tt_3v3_27c

# PWM light over its phase in the window, at every corner
pwm: sequencer layout
	@for corner in tt_3v3_27c ss_3v0_m40c ff_3v6_125c; do \
		$(SIGNOFF) sim $(CONFIG) pwm_phase --corner $$corner --out build/signoff/pwm_$$corner || exit 1; \
	done

# each block's shortest bench once at the crossings, outside CI
crossings: sequencer layout
	tclsh crossings/run.tcl

# drawn core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout:
	mkdir -p build/layout
	rm -f build/layout/core.gds
	$(MAGIC) layout/ota_n.tcl </dev/null
	$(MAGIC) layout/opamp_s2d.tcl </dev/null
	$(MAGIC) layout/core.tcl </dev/null
	$(PYTHON_EXE) layout/extblock.py build/layout/core.gds

# project tests, then the whole sign-off run on every configuration
test: tests signoff

tests:
	tclsh tests/all.tcl

signoff: sequencer layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
