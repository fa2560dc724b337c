# wensquelch build and test

SIGNOFF ?= signoff
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/wsq_clkin.sv rtl/wsq_clkgate.sv rtl/wsq_cal.sv rtl/wsq_logic.sv

.PHONY: all rtl cells layout plots squelch power supply_ramp en_pulse crossings blocks test unit signoff clean

all: squelch

# CALIBRATION LOGIC FOR CO-SIMULATION
rtl: build/rtl/wsq_logic.vvp

build/rtl/wsq_logic.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s wsq_logic $(RTL)

# CALIBRATION LOGIC AS KIT CELLS
# The netlist of the flow's own synthesis (ORFS make synth in build/flow), which flow/run.tcl places.
FLOW_NETLIST := build/flow/results/sky130hd/wsq_cal/base/1_2_yosys.v
ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow

cells: build/logic/wsq_logic_cells.sp

build/logic/wsq_logic_cells.sp: flow/logic_cells.tcl $(FLOW_NETLIST)
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -c flow/logic_cells.tcl -- $(FLOW_NETLIST) $@

$(FLOW_NETLIST): flow/config.mk flow/wsq_cal.sdc rtl/wsq_clkin.sv rtl/wsq_clkgate.sv rtl/wsq_cal.sv
	mkdir -p build/flow
	$(ORFS) clean_synth synth > build/flow/synth.log 2>&1 || { tail -20 build/flow/synth.log; exit 1; }

# CORE LAYOUT
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_SPICE := spice/wsq_core.sp spice/wsq_squarer.sp spice/wsq_replica.sp spice/wsq_ota.sp spice/wsq_booster.sp
layout: build/layout/wsq_core.gds

build/layout/wsq_core.gds: layout/wsq_core.tcl $(CORE_SPICE)
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/wsq_core.tcl > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	grep "^wsq_core:" build/layout/magic.log
	test -s $@

# PLOTS
# Committed PNG, made from our own runs by gnuplot. plot-data takes the data from the
# last signoff run into doc/plots/data, which is committed with the pictures.
RUN ?= build/signoff/wensquelch
.PHONY: plot-data
plots: doc/wsq_core_layout.png doc/squelch_tt.png doc/threshold.png doc/step.png

plot-data:
	tclsh doc/plots/data.tcl $(RUN)

doc/squelch_tt.png: doc/plots/squelch_tt.gp doc/plots/data/squelch_tt.dat
	gnuplot $<

doc/threshold.png: doc/plots/threshold.gp doc/plots/data/threshold.dat doc/plots/data/vth_samples.dat
	gnuplot $<

doc/step.png: doc/plots/step.gp doc/plots/data/step.dat doc/plots/data/law.dat
	gnuplot $<

doc/wsq_core_layout.png: build/layout/wsq_core.gds doc/plots/layout.tcl
	mkdir -p build/plots
	tclsh doc/plots/layout.tcl build/layout/cells build/plots/layout.gp $@
	gnuplot build/plots/layout.gp

# WHOLE MACRO AT TYPICAL
squelch: rtl cells layout
	$(SIGNOFF) sim signoff/wensquelch.toml squelch --corner tt

# POWER WITH THE LOGIC AS KIT CELLS
power: rtl cells layout
	$(SIGNOFF) sim signoff/wensquelch.toml power --corner tt --out build/power

# POWER-UP WITH EN HIGH
# About 1.4 us of the whole macro, too long for CI; the result is recorded in the README.
supply_ramp: rtl layout
	$(SIGNOFF) sim signoff/wensquelch.toml supply_ramp --corner $(CORNER) --out build/supply_ramp-$(CORNER)

# EN PULSE ACROSS THE FILTER'S EDGE
# One en pulse of each width while listening, then a 150 mV burst; outside CI, about
# 10 minutes of one core a run. The widths straddle each corner's edge: w of 4.8 to 5 ns
# at tt in the macro, and 7 to 7.5 ns at ss_cold and 3.2 to 3.3 ns at ff_hot on the bias
# alone. The pulse at the pin is w plus 0.1 ns.
EN_CORNERS ?= tt ss_cold ff_hot
EN_WIDTHS_tt ?= 3n,4.8n,4.9n,5n,6n
EN_WIDTHS_ss_cold ?= 5n,7n,7.5n,8n,10n
EN_WIDTHS_ff_hot ?= 2n,3.2n,3.3n,3.5n,5n
en_pulse: rtl layout
	$(foreach corner,$(EN_CORNERS),$(SIGNOFF) sim signoff/wensquelch.toml en_sweep --corner $(corner) \
		--at w=$(EN_WIDTHS_$(corner)) -j 2 --out build/en_pulse/$(corner) &&) true

# CROSSINGS OF THE RANGES
# Each block's shortest bench and the threshold at the corners that benches/crossings.toml
# adds; outside CI, recorded in doc/crossings.md.
CROSSING_BENCHES := core_step startup comp string_settle vth
crossings: rtl layout
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j 2 --out build/crossings

# BLOCK BENCHES AT EVERY CORNER
# No row reads these figures, so signoff run leaves them out.
BLOCK_BENCHES := squarer booster servo_tran string string_settle comp
blocks:
	@status=0; for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/wensquelch.toml $$bench --corner $$corner --schematic --out build/blocks/$$bench-$$corner || status=1; \
	done; done; exit $$status

# RECORDS ON THE MODEL
# The threshold against every margin code, long bursts and false detects, on the model
# with each corner's parameters from the last signoff run; outside CI, recorded in the
# datasheet.
.PHONY: model-records
model-records: rtl
	tclsh benches/model_records.tcl $(RUN) build/model_records

# OPENROAD FLOW ON THE LOGIC
# Stock ORFS through routing on the synthesis above, timed one Liberty corner at a time
# (ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95); about 3 minutes on 2 cores.
.PHONY: flow
flow: $(FLOW_NETLIST)
	tclsh flow/run.tcl

# TESTS
test: unit signoff

unit: rtl
	tclsh tests/all.tcl

# The configurations run one after the other, each on every core, so that no more
# simulations run at once than the machine has cores. The whole macro's configuration
# goes first because it holds the longest runs. Each configuration's wall and CPU
# minutes (user plus system of signoff and every simulation under it) are printed with
# its log.
CORES := $(shell nproc)
SIGNOFF_JOBS ?= $(CORES)
SIGNOFF_ORDER := signoff/wensquelch.toml $(filter-out signoff/wensquelch.toml,$(CONFIGS))

signoff: rtl cells layout
	@mkdir -p build/ci
	@status=0; for config in $(SIGNOFF_ORDER); do \
		name=$$(basename $$config .toml); rm -f build/ci/$$name.*; \
		/usr/bin/time -f "%e %U %S" -o build/ci/$$name.time \
			$(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config > build/ci/$$name.log 2>&1; \
		code=$$?; \
		echo "== signoff run $$config"; cat build/ci/$$name.log; \
		tail -n 1 build/ci/$$name.time | awk -v config=$$config -v code=$$code \
			'{ printf "== %s: %.1f minutes wall, %.1f CPU minutes, exit %d\n", config, $$1 / 60, ($$2 + $$3) / 60, code }'; \
		[ $$code = 0 ] || status=1; \
	done; \
	cat build/ci/*.time | awk 'NF == 3 { wall += $$1; cpu += $$2 + $$3 } \
		END { printf "== signoff, all configurations: %.1f minutes wall, %.1f CPU minutes\n", wall / 60, cpu / 60 }'; \
	exit $$status

clean:
	rm -rf build

# SLOW SUPPLY RAMP WITH EN HIGH
# A ramp from 1.2 to 1.62 V over 2 us with en tied to the supply, then a 150 mV and a
# 50 mV burst, beside the squelch bench at the same corner for the code at full supply.
# Outside CI, about 15 minutes of one core for each run.
SLOW_CORNERS ?= ss_cold ff_hot
.PHONY: supply_slow
supply_slow: rtl layout
	@mkdir -p build/supply_slow
	@status=0; for corner in $(SLOW_CORNERS); do \
		$(SIGNOFF) sim signoff/wensquelch.toml supply_slow squelch --corner $$corner -j 2 \
			--out build/supply_slow/$$corner > build/supply_slow/$$corner.log 2>&1 || status=1; \
		grep -E "^(supply_slow|squelch) $$corner:" build/supply_slow/$$corner.log || status=1; \
	done; exit $$status

# SUPPLY DIP AT THE ENDS OF THE RANGE
# Bench dip at ss_cold and ff_hot, whose rows CI runs at tt. Outside CI, about 8
# minutes of one core for each corner.
DIP_CORNERS ?= ss_cold ff_hot
.PHONY: dip_corners
dip_corners: rtl layout
	@mkdir -p build/dip_corners
	@status=0; for corner in $(DIP_CORNERS); do \
		$(SIGNOFF) sim signoff/wensquelch.toml dip --corner $$corner \
			--out build/dip_corners/$$corner > build/dip_corners/$$corner.log 2>&1 || status=1; \
		grep -E "^(dip $$corner:|row )" build/dip_corners/$$corner.log || status=1; \
		! grep -qE "^row .*(missed|not measured)" build/dip_corners/$$corner.log || status=1; \
	done; exit $$status
