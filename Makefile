# ----------------------------------------------------------------------------
# Makefile  build targets of the phase rotator
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SP := $(STDCELL)/spice/sg13g2_stdcell.spice
CELLS_V  := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

YOSYS    ?= yosys
TCLSH    ?= tclsh
IVERILOG ?= iverilog
OPENVAF  ?= openvaf

LOGIC    := build/logic
CONFIG   := signoff/rotator.toml

.DELETE_ON_ERROR:
.PHONY: all logic pattern test rotate supply sweep quadrature sweep-pq signoff clean clean-logic

all: logic pattern layout model

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

logic: $(LOGIC)/rotator_logic.v $(LOGIC)/rotator_drivers.v \
       $(LOGIC)/rotator_logic.spice $(LOGIC)/rotator_drivers.spice \
       $(LOGIC)/rotator_logic.vvp

# The clock stop NAND must be the only cell on code_clk, so the synthesis
# fails if anything else lands on that pin.
LOGIC_SYNTH = \
	read_liberty -lib $(LIBERTY); \
	read_slang rtl/rotator_logic.sv; \
	hierarchy -check -top rotator_logic; \
	synth -top rotator_logic -flatten; \
	dfflibmap -liberty $(LIBERTY); \
	opt_clean; \
	abc -liberty $(LIBERTY); \
	opt_clean; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	opt_clean -purge; \
	select -assert-count 1 w:code_clk %co1 c:* %i; \
	select -assert-count 1 w:code_clk %co1 t:sg13g2_nand2_1 %i; \
	check -assert; \
	tee -o $(LOGIC)/rotator_logic.stat stat -liberty $(LIBERTY); \
	write_verilog -noattr $(LOGIC)/rotator_logic.v

DRIVERS_READ = \
	read_liberty -lib $(LIBERTY); \
	read_slang rtl/rotator_drivers.sv; \
	hierarchy -check -top rotator_drivers; \
	check -assert; \
	write_verilog -noattr $(LOGIC)/rotator_drivers.v

$(LOGIC):
	mkdir -p $@

$(LOGIC)/rotator_logic.v: rtl/rotator_logic.sv | $(LOGIC)
	$(YOSYS) -q -l $(LOGIC)/rotator_logic.yosys.log -p '$(LOGIC_SYNTH)'

$(LOGIC)/rotator_drivers.v: rtl/rotator_drivers.sv | $(LOGIC)
	$(YOSYS) -q -l $(LOGIC)/rotator_drivers.yosys.log -p '$(DRIVERS_READ)'

$(LOGIC)/%.spice: $(LOGIC)/%.v tools/spice_netlist.tcl
	$(YOSYS) -q -l $(LOGIC)/$*.spice.log -c tools/spice_netlist.tcl -- $< $* $(CELLS_SP) $@

$(LOGIC)/rotator_logic.vvp: rtl/rotator_logic_cosim.v $(LOGIC)/rotator_logic.v
	$(IVERILOG) -g2012 -s rotator_logic_cosim -o $@ $^ $(CELLS_V) 2> $(LOGIC)/rotator_logic.iverilog.log \
	    || { cat $(LOGIC)/rotator_logic.iverilog.log; exit 1; }

clean-logic:
	rm -rf $(LOGIC)

# ----------------------------------------------------------------------------
# Logic verification and flow
# ----------------------------------------------------------------------------

.PHONY: logic-bench reset-test logic-flow

logic-bench: logic
	$(TCLSH) tb/run_logic.tcl

reset-test: logic
	$(TCLSH) tb/run_reset.tcl

# The stock OpenROAD flow on the logic and its drivers, then slow and fast
# timing and the timed testbench on the routed netlist.
logic-flow:
	$(TCLSH) flow/run_flow.tcl build/flow

# ----------------------------------------------------------------------------
# Bench inputs
# ----------------------------------------------------------------------------

pattern: build/bench/sweep_pattern.spice

build/bench/sweep_pattern.spice: rtl/rotator_logic.sv tools/sweep_pattern.tcl
	$(TCLSH) tools/sweep_pattern.tcl rtl/rotator_logic.sv $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGIC    ?= magic
KLAYOUT  ?= klayout
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ARRAY    := build/layout/rotator_array.gds

.PHONY: layout layout-png

layout: $(ARRAY)

# Magic waits for commands after a script error, so it reads /dev/null and
# the summary line of the script tells a finished run.
$(ARRAY): layout/rotator_array.tcl layout/extblock.py
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/rotator_array.tcl \
	    < /dev/null > $(@D)/rotator_array.magic.log 2>&1
	grep "^rotator_array:" $(@D)/rotator_array.magic.log \
	    || { tail -n 20 $(@D)/rotator_array.magic.log; exit 1; }
	$(KLAYOUT) -zz -r layout/extblock.py -rd gds=$@

layout-png: doc/rotator_array_layout.png

doc/rotator_array_layout.png: $(ARRAY) layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=$< -rd png=$@

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

.PHONY: model

model: build/model/rotator_model.osdi

build/model/rotator_model.osdi: model/rotator_model.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@ > $(@D)/rotator_model.openvaf.log 2>&1 \
	    || { cat $(@D)/rotator_model.openvaf.log; exit 1; }

# The tracking runs take the model fitted by the model bench at typ.
TRACKING := build/tracking

.PHONY: tracking

$(TRACKING)/tracking_loop.vvp: benches/tracking_loop.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tracking_loop -o $@ $< 2> $(@D)/tracking_loop.iverilog.log \
	    || { cat $(@D)/tracking_loop.iverilog.log; exit 1; }

tracking: all $(TRACKING)/tracking_loop.vvp
	signoff sim $(CONFIG) model --corner typ --samples 0 --out $(TRACKING)/fit
	$(TCLSH) tools/tracking.tcl $(TRACKING)/fit/spec/model/typ/model_card.spice $(TRACKING) \
	    > $(TRACKING)/results.txt || { cat $(TRACKING)/results.txt; exit 1; }
	cat $(TRACKING)/results.txt

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test:
	$(TCLSH) tests/test_phase.tcl
	$(TCLSH) tests/test_spice_netlist.tcl
	$(TCLSH) tests/test_model.tcl
	$(TCLSH) tests/test_tracking.tcl
	$(TCLSH) tests/test_jitter.tcl
	$(TCLSH) tests/test_tables.tcl
	$(TCLSH) tests/test_array_weights.tcl

# The main job: the rotate bench at the typical corner, phase of every code.
# signoff sim shortens long lists, so the phases come from the bench's log.
rotate: all
	signoff sim $(CONFIG) rotate --corner typ --samples 0 --out build/rotate
	grep -h "^phase_code" build/rotate/spec/rotate/typ/command.log

# Output delay and summing-node amplitude along a slow vdd ramp at typ, for
# the datasheet's supply sensitivity.
supply: all
	signoff sim $(CONFIG) supply --corner typ --samples 0 -j 1 --out build/supply
	grep -h "_per_10mv\|^supply_" build/supply/spec/supply/typ/post.log

sweep: all
	signoff sim $(CONFIG) sweep --corner typ --samples 0 --out build/sweep
	grep -h "^phase_code\|^amplitude_code" build/sweep/spec/sweep/typ/post.log

# The quadrature generator into the rotator core at typ, one run a clock
# frequency, and rotator_pq through all codes at typ. The amplitude row of
# the generator and the output swing row of rotator_pq are missed, so
# signoff sim's exit 1 passes only with a missed row in its log.
quadrature: all
	mkdir -p build
	signoff sim $(CONFIG) quadrature --corner typ --samples 0 --out build/quadrature \
	    > build/quadrature.log 2>&1 || grep -q "^row .*, missed" build/quadrature.log
	grep -H "^quad_error\|^imbalance\|^amplitude" build/quadrature/spec/quadrature/typ_freq_*/post.log

sweep-pq: all
	mkdir -p build
	signoff sim $(CONFIG) sweep_pq --corner typ --samples 0 --out build/sweep_pq \
	    > build/sweep_pq.log 2>&1 || grep -q "^row .*, missed" build/sweep_pq.log
	grep -h "^phase_code\|^amplitude_code\|^dnl\|^inl" build/sweep_pq/spec/sweep_pq/typ/post.log

signoff: all
	signoff run $(CONFIG)

clean: clean-logic
	rm -rf build

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

.PHONY: datasheet-tables jitter-table-signoff plots sensitivity sensitivity-runs noise mismatch64 swing90

SIGNOFF_RUN := build/signoff/rotator/spec
SENSITIVITY := build/sensitivity

# Tables from the last sign-off run, which signoff run leaves in
# build/signoff/rotator. The jitter table comes from that run once it holds
# the noise bench, and from make noise until then.
FIGURE_TABLES    := doc/power_table.rst doc/wake_table.rst doc/duty_table.rst doc/output_table.rst \
                    doc/quadrature_table.rst doc/pq_table.rst
DATASHEET_TABLES := doc/results_table.rst $(FIGURE_TABLES)

datasheet-tables: $(DATASHEET_TABLES) $(if $(wildcard $(SIGNOFF_RUN)/noise),jitter-table-signoff)

doc/results_table.rst: $(SIGNOFF_RUN)/values.csv tools/results_table.tcl $(CONFIG) signoff/pending
	$(TCLSH) tools/results_table.tcl $(CONFIG) $(SIGNOFF_RUN)/values.csv $@

# The statistics and jitter tables come from runs of their own, so they
# are not made by this rule.
$(FIGURE_TABLES): doc/%_table.rst: $(SIGNOFF_RUN)/values.csv tools/figure_tables.tcl tools/results_table.tcl
	$(TCLSH) tools/figure_tables.tcl $* $(SIGNOFF_RUN) $@

jitter-table-signoff:
	$(TCLSH) tools/figure_tables.tcl jitter $(SIGNOFF_RUN) doc/jitter_table.rst \
	    "the CI sign-off run (noise bench, extracted array between schematic blocks)"

# Plotting needs matplotlib, installed into a venv of its own.
PLOT_VENV := build/plot_venv

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib

plots: $(PLOT_VENV)/bin/python doc/rotator_array_layout.png tools/plots.py
	$(PLOT_VENV)/bin/python tools/plots.py $(SIGNOFF_RUN) doc

# Mismatch statistics: the sweep bench in 64 samples at slow, outside CI.
# A sample that misses a row makes signoff sim exit 1, which passes only
# with a missed row in the log, and the table then needs every figure.
MISMATCH := build/mismatch64

mismatch64: all
	signoff sim $(CONFIG) sweep --corner slow --samples 64 -j 7 --out $(MISMATCH) \
	    > $(MISMATCH).log 2>&1 || grep -q "^row .*, missed" $(MISMATCH).log
	$(TCLSH) tools/figure_tables.tcl statistics $(MISMATCH)/spec doc/statistics_table.rst \
	    "the 64-sample run of make mismatch64 (sweep bench at slow, extracted array between schematic blocks)"

# The sweep bench in 16 samples at slow with the I and Q clocks at 90 mV
# peak-to-peak, about what a passive polyphase filter alone would leave,
# outside CI. Its missed rows are the record, as in mismatch64.
SWING90 := build/swing90

swing90: all
	signoff sim $(CONFIG) sweep --corner slow --samples 16 --at swing=0.0225 -j 3 --out $(SWING90) \
	    > $(SWING90).log 2>&1 || grep -q "^row .*, missed" $(SWING90).log
	$(TCLSH) tools/figure_tables.tcl statistics $(SWING90)/spec doc/swing90_table.rst \
	    "the 16-sample run of make swing90 (sweep bench at slow, clocks at 90 mV peak-to-peak, extracted array between schematic blocks)"

# Input sensitivity: the sweep bench at typ and slow with each clock error
# alone, two runs at a time. signoff sim exits 1 on a missed row, and the
# output swing row is always missed, so that exit passes only with a missed
# row in the log, and the table then needs every figure of every run.
# At 4 and 4.5 GHz a 0.6 ns window holds fewer than the two whole periods
# that the phase measurement needs, so those points step the code every
# 1.6 ns and keep the 0.8 ns of settling.
SENSITIVITY_CORNERS := typ slow
SENSITIVITY_POINTS  := nominal quad_error:-6 quad_error:-3 quad_error:3 quad_error:6 \
                       q_gain:0.8 q_gain:0.9 q_gain:1.1 q_gain:1.2 \
                       freq:4g freq:4.5g freq:5.5g freq:6g

sensitivity_name = $(subst :,_,$(1))
sensitivity_at   = $(if $(filter-out nominal,$(1)),--at $(subst :,=,$(1))) \
                   $(if $(filter freq:4g freq:4.5g,$(1)),--at step=1.6n)

define sensitivity_run
$(SENSITIVITY)/$(1)/$(call sensitivity_name,$(2)).log: benches/sweep.sp benches/clocks.spice | logic pattern layout
	mkdir -p $(SENSITIVITY)/$(1)
	signoff sim $(CONFIG) sweep --corner $(1) --samples 0 -j 1 $(call sensitivity_at,$(2)) \
	    --out $(SENSITIVITY)/$(1)/$(call sensitivity_name,$(2)) > $(SENSITIVITY)/$(1)/$(call sensitivity_name,$(2)).signoff.log 2>&1 \
	    || grep -q "^row .*, missed on the schematic" $(SENSITIVITY)/$(1)/$(call sensitivity_name,$(2)).signoff.log
	cp $(SENSITIVITY)/$(1)/$(call sensitivity_name,$(2))/spec/sweep/*/post.log $$@
endef
$(foreach corner,$(SENSITIVITY_CORNERS),$(foreach point,$(SENSITIVITY_POINTS), \
    $(eval $(call sensitivity_run,$(corner),$(point)))))

SENSITIVITY_LOGS := $(foreach corner,$(SENSITIVITY_CORNERS), \
                      $(foreach point,$(SENSITIVITY_POINTS),$(SENSITIVITY)/$(corner)/$(call sensitivity_name,$(point)).log))

sensitivity-runs: $(SENSITIVITY_LOGS)

sensitivity: all
	$(MAKE) -j2 sensitivity-runs
	$(TCLSH) tools/sensitivity_table.tcl $(SENSITIVITY) doc/sensitivity_table.rst \
	    "$(SENSITIVITY_CORNERS)" "$(SENSITIVITY_POINTS)"

# Summing-node noise and the added jitter at each corner
noise: all
	signoff sim $(CONFIG) noise --corner typ,slow,fast --samples 0 -j 2 --out build/noise
	$(TCLSH) tools/figure_tables.tcl jitter build/noise/spec doc/jitter_table.rst \
	    "make noise (signoff sim of the noise bench at typ, slow and fast, extracted array between schematic blocks)"
	cat doc/jitter_table.rst
