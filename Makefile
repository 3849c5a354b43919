# rota build

.PHONY: all logic logic-test logic-count flow gmid layout layout-rules layout-matching layout-wiring layout-picture unit-test pending signoff test typical plots \
  false-state startup-mismatch crossings

all: logic gmid layout

# Logic
# The co-simulation image has rota_ring_cosim as its only root, because d_cosim
# takes the ports of the first top-level module that Icarus lists.
LOGIC_BUILD := build/logic
IVERILOG := iverilog -g2012 -Wall

logic: $(LOGIC_BUILD)/rota_ring_cosim.vvp $(LOGIC_BUILD)/rota_ring_tb.vvp

$(LOGIC_BUILD)/rota_ring_cosim.vvp: rtl/rota_ring_cosim.sv rtl/rota_ring.sv | $(LOGIC_BUILD)
	$(IVERILOG) -s rota_ring_cosim -o $@ $^

$(LOGIC_BUILD)/rota_ring_tb.vvp: tb/rota_ring_tb.sv rtl/rota_ring.sv | $(LOGIC_BUILD)
	$(IVERILOG) -s rota_ring_tb -o $@ $^

# The bench ends in $fatal on a failure, and a run that prints no clean count fails too.
logic-test: $(LOGIC_BUILD)/rota_ring_tb.vvp
	@output=$$(vvp -n $<); status=$$?; echo "$$output"; \
	  [ $$status -eq 0 ] && echo "$$output" | grep -qx 'failures = 0'

# The sign-off bench judges the count itself, so this run fails only when the bench prints none.
logic-count: $(LOGIC_BUILD)/rota_ring_tb.vvp
	@output=$$(vvp -n $< +count); echo "$$output"; echo "$$output" | grep -qx 'failures = [0-9][0-9]*'

$(LOGIC_BUILD):
	mkdir -p $@

# Logic through the stock flow to detailed routing
flow:
	python3 flow/run_flow.py

# gm/ID tables
gmid: build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: model/gmid.py
	python3 model/gmid.py build

# Layout
LAYOUTS := build/layout/rota_buffer.gds build/layout/rota_core.gds build/layout/rota_core_amp.gds \
  build/layout/rota_startup.gds
SIMULATION_NETLISTS := build/layout/rota_buffer_sim.spice build/layout/rota_core_sim.spice \
  build/layout/rota_core_amp_sim.spice build/layout/rota_startup_sim.spice

# Extract with every simulation netlist of rota_core.toml unset, because each is made from an extraction.
EXTRACT := signoff extract signoff/rota_core.toml -D core_netlist= -D amp_netlist= -D startup_netlist=

layout: $(LAYOUTS) $(SIMULATION_NETLISTS)

build/layout/rota_buffer.gds: layout/rota_buffer.py
	python3 layout/rota_buffer.py $@

# The buffer keeps its few floating resistor bodies and only has its MOS fingers merged.
build/layout/rota_buffer_sim.spice: build/layout/rota_buffer.gds layout/simulation_netlist.py spice/rota_buffer.sp
	signoff extract signoff/rota_buffer.toml rota_buffer -D buffer_netlist=
	python3 layout/simulation_netlist.py --keep-floating rota_buffer build/extracted/rota_buffer.spice $@

# The core's script reads its schematic and the kit's npn13G2 cell, and draws with the buffer's devices.
build/layout/rota_core.gds: layout/rota_core.py layout/rota_buffer.py spice/rota_core.sp
	python3 layout/rota_core.py $@

# Every bench simulates the core from this netlist, Magic's extraction with the shorted dummy
# HBTs left out and self-heating set as in the schematic.
build/layout/rota_core_sim.spice: build/layout/rota_core.gds layout/simulation_netlist.py spice/rota_core.sp
	$(EXTRACT) rota_core
	python3 layout/simulation_netlist.py rota_core build/extracted/rota_core.spice $@

# The amplifier's script reads its schematic and draws with the core's router and the buffer's devices.
build/layout/rota_core_amp.gds: layout/rota_core_amp.py layout/rota_core.py layout/rota_buffer.py spice/rota_core_amp.sp
	python3 layout/rota_core_amp.py $@

build/layout/rota_core_amp_sim.spice: build/layout/rota_core_amp.gds layout/simulation_netlist.py spice/rota_core_amp.sp
	$(EXTRACT) rota_core_amp
	python3 layout/simulation_netlist.py rota_core_amp build/extracted/rota_core_amp.spice $@

# The start-up's script draws its narrow devices itself and takes its HBTs from the kit's cell.
build/layout/rota_startup.gds: layout/rota_startup.py layout/rota_core.py layout/rota_buffer.py spice/rota_startup.sp
	python3 layout/rota_startup.py $@

# The start-up keeps its floating resistor bodies, which hold most of its extracted capacitance.
build/layout/rota_startup_sim.spice: build/layout/rota_startup.gds layout/simulation_netlist.py spice/rota_startup.sp
	$(EXTRACT) rota_startup
	python3 layout/simulation_netlist.py --keep-floating rota_startup build/extracted/rota_startup.spice $@

layout-rules: layout
	for gds in $(LAYOUTS); do python3 layout/rules.py $$gds || exit 1; done

# Centroids of Q1 and Q2 and of the three PG sources of the drawn core
layout-matching: build/layout/rota_core.gds
	python3 layout/matching.py build/layout/rota_core.gds

# Pair wiring of the extracted buffer, from the netlist of the last rota_buffer sign-off run
layout-wiring:
	python3 layout/wiring.py build/signoff/rota_buffer/netlists/rota_buffer.spice

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/rota_buffer.gds doc/rota_buffer_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/rota_core.gds doc/rota_core_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/rota_core_amp.gds doc/rota_core_amp_layout.png 450
	$(PYTHON_EXE) layout/picture.py build/layout/rota_startup.gds doc/rota_startup_layout.png 450

# Tests and sign-off
unit-test:
	python3 -m pytest -v tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run the drawn blocks' configurations beside the whole IP's, whose last long runs leave cores idle,
# and print their logs after it. The target fails after all three when any of them fails.
signoff: all
	@signoff run signoff/rota_buffer.toml > build/signoff_rota_buffer.log 2>&1 & buffer=$$!; \
	signoff run signoff/rota_core.toml > build/signoff_rota_core.log 2>&1 & core=$$!; \
	signoff run signoff/rota.toml; status=$$?; \
	wait $$buffer || status=1; cat build/signoff_rota_buffer.log; \
	wait $$core || status=1; cat build/signoff_rota_core.log; \
	exit $$status

test: all unit-test layout-rules layout-matching pending signoff layout-wiring

# Datasheet plots from the run folders of the last sign-off run
PLOT_RUN ?= build/signoff/rota

plots:
	python3 doc/plots.py $(PLOT_RUN) --out doc

# Every bench at the typical corner, nominal devices, side by side, the longest first
BENCHES := startup system rotate tempco psrr noise model core_loop buffer_loop handover handover_tail buffer_rotate buffer_step logic flow
TYPICAL := build/typical
TYPICAL_JOBS ?= $(shell nproc)

# Give every bench a run folder of its own, because signoff empties its folder first. A bench
# that leaves no result line counts as failed, and the target fails after every bench has ended.
typical: all
	@rm -rf $(TYPICAL); mkdir -p $(TYPICAL); start=$$(date +%s); total=$(words $(BENCHES)); \
	echo "typical: $$total benches, $(TYPICAL_JOBS) at a time, logs in $(TYPICAL)/"; \
	printf '%s\n' $(BENCHES) | xargs -P $(TYPICAL_JOBS) -n 1 sh -c \
	  'begin=$$(date +%s); result=fail; \
	   signoff sim signoff/rota.toml $$1 --corner tt --samples 0 -j 1 --out $(TYPICAL)/$$1 \
	     >$(TYPICAL)/$$1.log 2>&1 && result=pass; \
	   echo "$$1 $$result $$(( $$(date +%s) - begin ))"' sh | \
	{ count=0; seen=" "; failed=""; \
	  while read bench result seconds; do \
	    count=$$((count + 1)); seen="$$seen$$bench "; [ "$$result" = pass ] || failed="$$failed $$bench"; \
	    echo "typical: $$bench $$result in $$seconds s ($$count of $$total, $$(( $$(date +%s) - start )) s in all)"; \
	  done; \
	  for bench in $(BENCHES); do \
	    case "$$seen" in *" $$bench "*) ;; *) failed="$$failed $$bench(no result)";; esac; \
	    echo; echo "$$bench, $(TYPICAL)/$$bench.log:"; cat $(TYPICAL)/$$bench.log; \
	  done; echo; \
	  if [ -n "$$failed" ]; then echo "typical: failed:$$failed"; exit 1; fi; \
	  echo "typical: all $$total benches passed in $$(( $$(date +%s) - start )) s"; }

# Runs too long for CI, each recorded in doc/
RUNS := build/runs
JOBS ?= 2

# Start from the false DC state of the core and show that the circuit leaves it
false-state:
	signoff sim signoff/rota.toml escape --corner tt --at vdd=1.32 -j 1 --out $(RUNS)/false_state

# Frozen start-up over the 16 mismatch samples at each main corner
startup-mismatch:
	signoff sim signoff/rota_crossings.toml startup_frozen --samples 16 --corner tt,slow_cold,fast_hot -j $(JOBS) \
	  --out $(RUNS)/startup_mismatch

# Shortest bench of each block at the corner crossings, and the VOUT line test at slow_cold
CROSSINGS := slow_cold_high,fast_hot_low,slow_best_passives,fast_worst_passives

# The line test runs even when a crossing misses a row, and the target fails after both.
crossings:
	signoff sim signoff/rota_crossings.toml core_loop psrr buffer_loop startup_frozen --samples 0 \
	  --corner $(CROSSINGS) -j $(JOBS) --out $(RUNS)/crossings; status=$$?; \
	signoff sim signoff/rota_crossings.toml psrr --samples 0 --corner slow_cold,slow_cold_high -j $(JOBS) \
	  --out $(RUNS)/line || status=1; exit $$status
