# giefoldmixer build and benches

CONFIG := signoff/giefoldmixer.toml
CORNER ?= tt
PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNERS := $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && /^name = / { gsub(/"/, "", $$3); print $$3 }' signoff/giefoldmixer.limits.toml)
SIM = signoff sim $(CONFIG)
BENCHES := conversion wakeup monitor cmfb_loop cmfb_step bias_start bias_block lo_buffer_block \
	ctrl_cosim ctrl_gates pd_blocks opcheck trstn_powerup gm_block bias_loop rf_common_mode \
	lo_loop stack_headroom current_budget if_impedance model noise top_op lo_states lo_rail rail_loop
LAYOUT_CELLS := mixer_core
CROSSING_BENCHES := bias_block gm_block bias_loop lo_buffer_block lo_loop lo_rail rail_loop cmfb_step stack_headroom ctrl_gates conversion

.PHONY: help all build layout layout-png test check signoff clean transformer monitor-fit monitor-samples \
	crossings supply-cold corner-check $(BENCHES) powerdown logic flow two-tone compression wakeup-plot model-spectrum FORCE

## help: list the targets (the default)
help:
	@echo "giefoldmixer targets (CPU time at tt in brackets; CORNER=$(CORNER), one of: $(CORNERS))"
	@sed -n 's/^## \([^:]*\): \(.*\)/  make \1\t\2/p' $(MAKEFILE_LIST) | expand -t 28
	@echo "  make BENCH [CORNER=..]    one bench at one corner: $(BENCHES)"

## all: build, then conversion and wakeup at CORNER [8 CPU-min]
all: build conversion wakeup

## build: test word for d_cosim and as kit cells, and the core layout [10 s]
build: build/ctrl.vvp build/ctrl_gates.spice layout

build/ctrl.vvp: rtl/ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/ctrl.sv

build/ctrl_synth.v: rtl/ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build
	yosys -q -c scripts/synth_ctrl.tcl -l build/ctrl_synth.log

build/ctrl_gates.spice: build/ctrl_synth.v scripts/ctrl_netlist.tcl
	tclsh scripts/ctrl_netlist.tcl build/ctrl_synth.v $@

## layout: draw each cell of LAYOUT_CELLS with layout/CELL.py into build/gds/CELL.gds [2 s]
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# Redraw on every call, because a drawing also follows the cell files and the kit
build/gds/%.gds: layout/%.py FORCE
	$(PYTHON) $<

## layout-png: draw doc/CELL_layout.png with axes in um for each cell of LAYOUT_CELLS [5 s]
layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds
	$(PYTHON) layout/plot.py $< $@

FORCE:

## transformer: resize the transformer and rewrite cells/transformer.spice [1 s]
transformer:
	tclsh scripts/transformer.tcl -c 0.41e-12 -rin 245 -write cells/transformer.spice

# Refuse an unknown corner before signoff empties the earlier results of a bench
corner-check:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 1;; esac

$(BENCHES): corner-check build
	$(SIM) $@ --corner $(CORNER)

## powerdown: power-down current at ff_hot [10 s]
powerdown: build
	$(SIM) powerdown --corner ff_hot

## logic: test-word logic bench and reset test around the model in Icarus, into build/logic [1 min]
logic:
	tclsh scripts/logic_bench.tcl

## flow: test word through the OpenROAD flow, route and slack at slow and fast, into build/flow [1 to 1.5 CPU-min]
flow:
	tclsh scripts/flow_ctrl.tcl

## monitor-fit: run the monitor at tt and rewrite signoff/monitor_fit.tcl [5 CPU-min]
monitor-fit: build
	MONITOR_FIT_OUT=$(CURDIR)/signoff/monitor_fit.tcl $(SIM) monitor --corner tt --samples 0

## monitor-samples: 30 fixed-seed mismatch samples of the monitor at tt, into doc/monitor_samples.md [about 120 CPU-min, 17 min on 8 cores]
monitor-samples: build
	tclsh scripts/monitor_samples.tcl -samples 30 -out doc/monitor_samples.md

## crossings: each block's shortest bench at the crossings of the ranges, into doc/crossings.md [92 CPU-min, 19 min on 8 cores]
crossings: build
	tclsh scripts/crossings.tcl -out doc/crossings.md $(CROSSING_BENCHES)

## supply-cold: the rail, its loop and conversion at ss, -40 C for 1.08, 1.2 and 1.32 V, into doc/supply_cold.md [17 CPU-min]
supply-cold: build
	tclsh scripts/crossings.tcl -config benches/supply_cold.toml -title "Supply sweep at slow and cold" \
		-target supply-cold -out doc/supply_cold.md lo_rail rail_loop conversion

## two-tone: one transistor two-tone run at tt beside the model, into doc/two_tone.md [15 CPU-min]
two-tone: build
	TWO_TONE_DOC=$(CURDIR)/doc/two_tone.md $(SIM) two_tone --corner tt

## compression: gain against RF level at tt into doc/gain_compression.png and .md (scripts/curves.tcl; needs gnuplot) [40 CPU-min, 20 min on 2 cores]
compression: build
	tclsh scripts/curves.tcl compression -out doc/gain_compression

## wakeup-plot: wake-up envelope at tt into doc/wakeup.png and .md (scripts/curves.tcl; needs gnuplot) [4 CPU-min]
wakeup-plot: build
	tclsh scripts/curves.tcl wakeup -out doc/wakeup

## model-spectrum: the model's two-tone spectrum at tt in Icarus into doc/model_spectrum.png and .md (needs gnuplot) [5 s]
model-spectrum:
	tclsh scripts/model_spectrum.tcl

## test: tests of the sizing routine, the measurements, the model fits and the Makefile [15 s]
test:
	tclsh tests/run_tests.tcl

## signoff: signoff run on every configuration in signoff/, logs in build/logs/ [26 min, 179 CPU-min on 8 cores]
# Start the other configurations once the models run has finished its rows,
# because its fault phase leaves cores idle and its rows fill all of them.
signoff: build
	@mkdir -p build/logs; \
	echo "signoff run $(CONFIG) (log in build/logs/giefoldmixer.log)"; \
	signoff run $(CONFIG) > build/logs/giefoldmixer.log 2>&1 & models=$$!; \
	while kill -0 $$models 2>/dev/null && ! grep -Eq '^[A-Z]+ +spec ' build/logs/giefoldmixer.log; do sleep 5; done; \
	failed=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || failed=1; \
	done; \
	status=0; wait $$models || status=$$?; \
	echo "signoff run $(CONFIG), exit $$status"; cat build/logs/giefoldmixer.log; \
	[ $$status -eq 0 ] || failed=1; exit $$failed

## check: build, test, then sign off (the project's test command)
check: build test signoff

## clean: remove build/
clean:
	rm -rf build
