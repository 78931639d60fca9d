# ======================================================================
# Makefile  build, benches and tests of the ANCTRI channel
# ======================================================================
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

PYTHON  ?= python3
BUILD   := build
CONFIG  := signoff/anctri.toml
CONFIGS := signoff/anctri.toml signoff/anctri_channel.toml signoff/anctri_blocks.toml signoff/anctri_crossed.toml
CELLS   := trim_delay ls_dyn drv_pgate drv_ngate out_stage por_clamp
NETLIST := $(CELLS:%=$(BUILD)/xschem/%.spice)
LAYOUT  := $(CELLS:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/anctri_channel.gds
SIM     := $(BUILD)/signoff/anctri.sim
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout rtl model seq synth flow flow-png unit burst trim-step trim-drift crossed skewed mismatch sweep trim fault-model trim-idle energy-split power-down layout-png signoff pending test clean

all: netlist layout rtl model

# ---------------------------------------------------------------- leaf cells
netlist: $(NETLIST)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' -o $(abspath $(@D)) $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# ---------------------------------------------------------------- layout
# Each leaf script writes one flat cell; the channel's script reads them.
layout: $(LAYOUT)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1
	@test -s $@ || { echo "layout of $* was not written, see $(BUILD)/layout/$*.log"; exit 1; }

$(BUILD)/layout/anctri_channel.gds: $(CELLS:%=$(BUILD)/layout/%.gds)
$(BUILD)/layout/drv_pgate.gds $(BUILD)/layout/drv_ngate.gds: layout/driver_cell.tcl

# The datasheet's picture of the channel, made with the kit's colours
PYTHON_EXE ?= python3
layout-png: layout
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/plot_layout.py $(BUILD)/layout/anctri_channel.gds doc/layout.png

# ---------------------------------------------------------------- sequencer
rtl: $(BUILD)/rtl/anctri_seq_cosim.vvp

$(BUILD)/rtl/anctri_seq_cosim.vvp: rtl/anctri_seq.sv rtl/anctri_seq_cosim.sv scripts/build_rtl.sh
	bash scripts/build_rtl.sh

seq:
	bash scripts/seq_bench.sh

# ---------------------------------------------------------------- channel model
# Icarus runs the model for a few code pairs and Verilator for the sweep
# over all 256, where it is about 300 times faster.
MODEL_SOURCES := rtl/anctri_seq.sv rtl/anctri_model.sv tb/anctri_model_sweep.sv

model: $(BUILD)/model/anctri_model_sweep.vvp $(BUILD)/model/verilator/anctri_model_sweep

$(BUILD)/model/anctri_model_sweep.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s anctri_model_sweep -o $@ $(MODEL_SOURCES)

$(BUILD)/model/verilator/anctri_model_sweep: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing -j 2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --top-module anctri_model_sweep \
	  -Mdir $(@D) -o anctri_model_sweep $(MODEL_SOURCES) > $(BUILD)/model/verilator.log 2>&1 \
	  || { tail -30 $(BUILD)/model/verilator.log; exit 1; }

# Synthesis in Yosys must map the sequencer with flip-flops and no latch.
synth:
	yosys -q -p 'read_slang rtl/anctri_seq.sv; synth -top anctri_seq; select -assert-none t:$$_DLATCH_* t:$$dlatch; select -assert-min 20 t:$$_DFF*'

# ---------------------------------------------------------------- sequencer flow
# The kit's OpenROAD flow from the RTL to a routed, filled sequencer,
# timed at the slow and the fast corner.
FLOW_GDS := $(BUILD)/flow/results/ihp-sg13g2/anctri_seq/base/6_final.gds

flow:
	bash scripts/flow_bench.sh

$(FLOW_GDS): rtl/anctri_seq.sv $(wildcard flow/*) scripts/flow_bench.sh
	bash scripts/flow_bench.sh

flow-png: $(FLOW_GDS)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/plot_layout.py $(FLOW_GDS) doc/seq_layout.png
	@test $$(stat -c %s doc/seq_layout.png) -lt 150000 || { echo "doc/seq_layout.png is 150 kB or more"; exit 1; }

# ---------------------------------------------------------------- measurement tests
# The tests read the drawn cells too (tests/test_layout_spacing.py).
unit: model layout
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- main job
# The 8-cycle burst and the energy bench at tt, on the extracted channel.
burst: netlist layout rtl
	signoff sim $(CONFIG) burst --corner tt --at vddh=3.3
	signoff sim $(CONFIG) energy --corner tt
	$(PYTHON) scripts/plot_burst.py $(SIM).burst/spec/burst/tt_vddh_3.3/burst.txt doc/burst_tt.png

# ---------------------------------------------------------------- datasheet curves
trim-step: netlist layout rtl
	signoff sim $(CONFIG) trim_step --corner tt
	$(PYTHON) scripts/plot_trim_step.py $(SIM).trim_step/spec/trim_step/tt/run.log doc/trim_step_tt.png

# ---------------------------------------------------------------- recorded runs
# Design review R12: the trim search at tt started two codes away from
# the pair it chooses from mid codes. The record is committed.
DRIFT_START ?= 10,7

# A row missed here makes signoff sim exit non-zero, so the record is
# checked for the search's own figures instead.
trim-drift: netlist layout rtl model
	@mkdir -p doc/records
	-ANCTRI_TRIM_START=$(DRIFT_START) signoff sim $(CONFIG) trim --corner tt --samples 0
	grep -q '^code_up = ' $(SIM).trim/spec/trim/tt/command.log
	{ echo "trim search at tt from $(DRIFT_START), schematic"; \
	  cat $(SIM).trim/spec/trim/tt/command.log; } > doc/records/trim_drift_tt.txt

# Each leaf's block bench at the crossings that the locked corners leave
# out, on the leaf schematics; the record is committed.
crossed: netlist
	bash scripts/crossed.sh

# Runs of the extracted channel too long for CI, from benches/records/
# records.toml; each record is committed, failures too.
RECORDS := benches/records/records.toml
COMMIT  := $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
SKEWED  := sf_cold sf_hot fs_cold fs_hot

skewed: netlist layout rtl
	@mkdir -p doc/records $(BUILD)/records
	@for corner in $(SKEWED); do \
	  signoff sim $(RECORDS) trim --corner $$corner --samples 0 --out $(BUILD)/records/skewed_$$corner \
	    > $(BUILD)/records/skewed_$$corner.log 2>&1 & \
	done; wait
	@{ echo "trim search at the skewed corners, extracted channel, made by make skewed"; \
	  for corner in $(SKEWED); do \
	    grep -h "^trim $$corner" $(BUILD)/records/skewed_$$corner.log \
	      || echo "trim $$corner: no figures, see $(BUILD)/records/skewed_$$corner.log"; \
	  done; } > doc/records/skewed.txt
	@cat doc/records/skewed.txt

mismatch: netlist layout rtl
	@mkdir -p doc/records $(BUILD)/records
	-signoff sim $(RECORDS) burst --corner tt --at vddh=3.3 --out $(BUILD)/records/mismatch \
	  > $(BUILD)/records/mismatch.log 2>&1
	@{ echo "8-cycle burst at mid codes on fixed-seed mismatch samples at tt, extracted channel, made by make mismatch"; \
	  $(PYTHON) scripts/record_samples.py $(BUILD)/records/mismatch/spec/burst; } > doc/records/mismatch.txt
	@cat doc/records/mismatch.txt

# The model's HD2 over all 256 code pairs at the locked and the skewed
# corners, each from its own stepped-code run of the extracted channel.
SWEEP_CORNERS := tt,ss_cold,ss_hot,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot

sweep: netlist layout rtl model
	@mkdir -p doc/records $(BUILD)/records
	-signoff sim $(RECORDS) sweep --corner $(SWEEP_CORNERS) --out $(BUILD)/records/sweep \
	  > $(BUILD)/records/sweep.log 2>&1
	$(PYTHON) scripts/record_sweep.py $(BUILD)/records/sweep/spec/sweep doc/records/model_sweep.txt doc/model_sweep.png $(COMMIT)
	@head -20 doc/records/model_sweep.txt

# Production trim: each fixed-seed mismatch sample, named by its seed,
# is trimmed from the model's pair. Seeds 1 to 20 at tt are the samples
# of make mismatch. The two runs share the eight cores.
TRIM_SAMPLES_TT      ?= 20
TRIM_SAMPLES_CORNERS ?= 5

trim: netlist layout rtl model
	@mkdir -p doc/records $(BUILD)/records
	-signoff sim $(RECORDS) production -j 5 --corner tt --samples $(TRIM_SAMPLES_TT) --out $(BUILD)/records/trim_tt \
	  > $(BUILD)/records/trim_tt.log 2>&1 & \
	signoff sim $(RECORDS) production -j 3 --corner ss_cold,ff_hot --samples $(TRIM_SAMPLES_CORNERS) \
	  --out $(BUILD)/records/trim_corners > $(BUILD)/records/trim_corners.log 2>&1 & \
	wait
	$(PYTHON) scripts/record_trim.py $(COMMIT) doc/records/production_trim.txt doc/trim_histogram.png \
	  $(BUILD)/records/trim_tt/spec/production $(BUILD)/records/trim_corners/spec/production
	@cat doc/records/production_trim.txt

# The model's figures at tt with and without the planted bank fault,
# which sign-off catches on the trim_step rows.
fault-model: netlist layout rtl model
	@mkdir -p doc/records
	bash scripts/fault_model.sh tests/faults/bank_bits.patch doc/records/fault_bank_bits_model.txt

# Design review R15: the first turn-on edge after 10 us of idle against
# the middle edges, on the delay cell's schematic and on its extraction.
IDLE_CORNERS := ss_hot ff_hot
trim-idle: netlist layout
	@mkdir -p doc/records
	@{ echo "first turn-on edge after 10 us of idle, mid code, trim_delay, made by make trim-idle (scripts/block_run.sh benches/blocks/trim_delay_idle.sp)"; \
	  for corner in $(IDLE_CORNERS); do \
	    for extracted in 0 1; do \
	      view=$$([ $$extracted = 1 ] && echo extracted || echo schematic); \
	      figures=$$(EXTRACTED=$$extracted bash scripts/block_run.sh benches/blocks/trim_delay_idle.sp $$corner \
	        | grep -v '^log:' | tr '\n' ' '); \
	      echo "$$corner $$view: $$figures"; \
	    done; \
	  done; } > doc/records/trim_delay_idle.txt
	@cat doc/records/trim_delay_idle.txt

# VDDH energy of each path in 3-level and 2-level mode at tt
energy-split: netlist layout rtl
	@mkdir -p doc/records $(BUILD)/records
	-signoff sim $(RECORDS) energy_split --corner tt --out $(BUILD)/records/energy_split \
	  > $(BUILD)/records/energy_split.log 2>&1
	$(PYTHON) scripts/record_energy.py $(BUILD)/records/energy_split/spec/energy_split/tt/command.log \
	  tt $(COMMIT) > doc/records/energy_split.txt
	@cat doc/records/energy_split.txt

power-down: netlist layout rtl
	@mkdir -p doc/records $(BUILD)/records
	-signoff sim $(RECORDS) power_down --corner tt --out $(BUILD)/records/power_down \
	  > $(BUILD)/records/power_down.log 2>&1
	@{ echo "VDDH falling in 1 us with VMID on its 10 nF, extracted channel at tt, made by make power-down"; \
	  grep -h "^power_down tt" $(BUILD)/records/power_down.log; } > doc/records/power_down.txt
	@cat doc/records/power_down.txt

# ---------------------------------------------------------------- sign-off
# Runs every configuration, prints the pending list whatever the
# verdicts, then fails if any configuration failed.
signoff: netlist layout rtl model
	@status=0; for config in $(CONFIGS); do \
	  echo; echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

test: netlist layout rtl model synth unit signoff

clean:
	rm -rf $(BUILD)
