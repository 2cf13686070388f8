CONFIG := signoff/skovel.toml
CORNER ?= tt
RTL := $(sort $(wildcard rtl/*.sv))
RNM := model/rnm/rnm.sv $(filter-out model/rnm/rnm.sv,$(sort $(wildcard model/rnm/*.sv)))

.PHONY: all check test rtl cosim osc-wire2 ramp gate flow flow-plot signoff wire2 crossings monitor-budget monitor-climb monitor-direct flow-constraints sim sweep cold-start clean

all: test

# the project's test command: unit tests, the logic and model build, the range at doubled wire loads, the floor
# current after supply ramps and a dip, the monitor gate under the state machine's arm and clear, then the whole
# sign-off
check: test rtl cosim osc-wire2 ramp gate signoff

test:
	python3 -m pytest -q tests

# lint every module as its own top, compile and synthesise the control logic, compile the models
rtl:
	@for top in $(basename $(notdir $(RTL))); do \
	  verilator --lint-only -Wall -Irtl --top-module $$top $(RTL) || exit 1; \
	done
	mkdir -p build/rtl
	iverilog -g2012 -Irtl -s skovel_ctrl -o build/rtl/skovel_ctrl.vvp $(RTL)
	yosys -q -l build/rtl/yosys.log -p "read_slang -Irtl $(RTL); synth -top skovel_ctrl"
	! grep -q '^Warning' build/rtl/yosys.log
	iverilog -g2012 -s pll_model -s monitor_model -o build/rtl/models.vvp $(RNM)

# the monitor state machine as an ngspice d_cosim library, then its check deck. vlnggen names the library
# after a .v source and writes a hidden .so for SystemVerilog sources, and exits 0 when Verilator fails, so the
# library is renamed here and the mv fails if none was built.
cosim:
	verilator --lint-only -Wall -Irtl --top-module monitor_cosim benches/cosim/monitor_cosim.sv rtl/monitor_fsm.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module monitor_cosim \
	  ../../benches/cosim/monitor_cosim.sv ../../rtl/monitor_fsm.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/cosim/.so build/cosim/monitor_cosim.so
	cd build/cosim && ngspice -b ../../benches/cosim/monitor_cosim_check.sp > check.log 2>&1; \
	  grep -E '^(fail|[a-z_]+ = )|pass$$' check.log; grep -q '^monitor cosim check: pass$$' check.log

# range rows with the ring and vernier wire loads doubled, at every corner; signoff sim exits 1 on a missed row
osc-wire2:
	signoff sim $(CONFIG) osc -D wire=2 --out build/signoff/skovel-wire2-osc

# the ramp bench has no row of its own, so the sign-off does not run it; it exits 1 when the floor current is
# off by more than 0.5 % in the band search's first count, and signoff sim then exits 1
ramp:
	signoff sim $(CONFIG) ramp --out build/signoff/skovel-ramp

# the gate bench has no row either; it exits 1 on a wrong interval or a missed sample, or when half the time step
# moves an interval by more than 0.1 ps
gate:
	signoff sim $(CONFIG) gate --out build/signoff/skovel-gate

# the logic through the stock OpenROAD flow (about half an hour of CPU), then its picture from the final GDS
# the flow bench by hand, which also writes the logic's power that the power bench adds to the ip's
flow:
	python3 benches/flow.py --write-power --workdir build/flow/run

# synthesis and the clocks of the constraints alone, a minute of CPU
flow-constraints:
	python3 benches/flow.py --constraints-only --workdir build/flow-constraints

# the monitor's histograms at tt from the last sign-off's monitor bench
monitor-plot:
	python3 benches/plot_histogram.py build/signoff/skovel/spec/monitor/tt/logic/row doc/plots/monitor_histogram_tt.png

flow-plot:
	$${PYTHON_EXE:-python3} flow/plot_routed.py build/flow/run/orfs/results/asap7/skovel_ctrl/base/6_final.gds \
	  doc/plots/logic_routed.png

signoff:
	signoff run $(CONFIG)

# every row of the sign-off with doubled wire loads, outside CI (about 190 CPU minutes)
wire2:
	signoff run $(CONFIG) -D wire=2 --only spec --out build/signoff/skovel-wire2

# each block's shortest bench at the corner crossings, outside CI (about 4 CPU hours, over half of it the monitor)
crossings:
	signoff run benches/crossings.toml

# the monitor's error budget from the transfers of the last sign-off and its mismatch run's seeds, outside CI
monitor-budget:
	for corner in tt ss ff; do \
	  python3 benches/monitor_budget.py --transfer build/signoff/skovel/spec/monitor/$$corner/transfer.json \
	    --mismatch build/signoff/skovel/spec/mismatch/tt/monitor_mismatch.json \
	    --workdir build/monitor-budget/$$corner > build/monitor-budget-$$corner.txt || exit 1; \
	  echo "$$corner:"; cat build/monitor-budget-$$corner.txt; \
	done

# the whole monitor on transistors under its state machine, a few codes below the freeze, against the transfer of
# the last sign-off at tt, outside CI (over an hour of CPU)
monitor-direct: cosim
	signoff sim $(CONFIG) monitor_direct --corner tt --out build/monitor-direct

# the same with the climb from code 0 at every corner, outside CI
monitor-climb: cosim
	for corner in tt ss ff; do \
	  MONITOR_START_CODE=0 signoff sim $(CONFIG) monitor_direct --corner $$corner \
	    --out build/monitor-climb/$$corner || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=osc CORNER=ss
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# cold start and the band drift case in the model, typical set
cold-start:
	python3 benches/cold_start.py --drift --workdir build/cold_start

clean:
	rm -rf build

# long characterisation runs kept out of CI: make sweep BENCH=coarse CORNER=ss
sweep:
	signoff sim benches/sweeps.toml $(BENCH) --corner $(CORNER)
