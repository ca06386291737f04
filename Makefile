# giefoldmixer build and benches

CONFIG := signoff/giefoldmixer.toml
CORNER ?= tt
SIM = signoff sim $(CONFIG)
BENCHES_TT := conversion wakeup monitor cmfb_loop cmfb_step bias_start bias_block lo_buffer_block lo_loop stack_headroom ctrl_cosim ctrl_gates pd_blocks opcheck trstn_powerup

.PHONY: all build test check signoff clean transformer monitor-fit $(BENCHES_TT) powerdown

all: build conversion wakeup

# Test word: Icarus image for d_cosim and the kit-cell netlist
build: build/ctrl.vvp build/ctrl_gates.spice

build/ctrl.vvp: rtl/ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/ctrl.sv

build/ctrl_synth.v: rtl/ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build
	yosys -q -c scripts/synth_ctrl.tcl -l build/ctrl_synth.log

build/ctrl_gates.spice: build/ctrl_synth.v scripts/ctrl_netlist.tcl
	tclsh scripts/ctrl_netlist.tcl build/ctrl_synth.v $@

# Transformer block, committed; rerun after a change of drain capacitance or buffer input
transformer:
	tclsh scripts/transformer.tcl -c 0.41e-12 -rin 170 -write cells/transformer.spice

# One bench at one corner (make conversion CORNER=ss_cold)
$(BENCHES_TT): build
	$(SIM) $@ --corner $(CORNER)

powerdown: build
	$(SIM) powerdown --corner ff_hot

# Monitor fit at typical, committed
monitor-fit: build
	MONITOR_FIT_OUT=$(CURDIR)/signoff/monitor_fit.tcl $(SIM) monitor --corner tt --samples 0

test:
	tclsh tests/run_tests.tcl

signoff: build
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config; \
	done

check: build test signoff

clean:
	rm -rf build
