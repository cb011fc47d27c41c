# ============================================================================
# Makefile  Builds Munas netlists, logic and checks
# ============================================================================
SHELL  := bash
PYTHON ?= python3
HOME   ?= $(CURDIR)/build/home
export HOME

CELLS := munas_bias munas_squarer munas_delayline munas_phasegen \
         munas_ota munas_integrator munas_cdac munas_comparator
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)

XSCHEM := xschem -n -s -q -x --rcfile ../xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layout layout-plot logic gates test demo unit clean saving-check crossed-corners \
        datasheet-plots logic-bench logic-flow

all: netlists layout logic gates

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/munas_integrator.spice: xschem/munas_ota.sch xschem/munas_ota.sym

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Drawn integrator from Magic
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/munas_integrator.gds build/layout/munas_integrator_merged.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@grep -q "^$* drawn" build/layout/$*.log || { echo "magic stopped early, see build/layout/$*.log"; rm -f $@; exit 1; }

# Magic's extraction as signoff writes it, with the fingers of each device
# merged for the benches of signoff/munas.toml
build/layout/munas_integrator_merged.spice: build/layout/munas_integrator.gds \
        build/xschem/munas_integrator.spice tools/merge_fingers.py
	signoff extract signoff/integrator.toml munas_integrator
	$(PYTHON) tools/merge_fingers.py build/extracted/munas_integrator.spice $@

# plot of the drawn integrator for the documents (KLayout's Python)
layout-plot: build/layout/munas_integrator.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/munas_integrator_layout.png --width 1400 --height 520

# ----------------------------------------------------------------------------
# Control logic for the channel benches (d_cosim on Icarus)
# ----------------------------------------------------------------------------
logic: build/rtl/munas_ctrl_cosim.vvp

build/rtl/munas_ctrl_cosim.vvp: rtl/munas_ctrl.sv benches/munas_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s munas_ctrl_cosim $^

# Icarus benches and the OpenROAD flow of the control logic
logic-bench:
	$(PYTHON) benches/logic.py bench
	$(PYTHON) benches/logic.py reset

logic-flow:
	$(PYTHON) flow/logic_flow.py

# ----------------------------------------------------------------------------
# Control logic as kit gates for the power bench (Yosys)
# ----------------------------------------------------------------------------
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

gates: build/gates/munas_ctrl_gates.spice

build/gates/tt.lib:
	@mkdir -p build/gates
	cp $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

build/gates/munas_ctrl.json: rtl/munas_ctrl.sv flow/munas_ctrl_gates.ys build/gates/tt.lib
	TMPDIR=/tmp yosys -q -s flow/munas_ctrl_gates.ys -l build/gates/yosys.log

build/gates/munas_ctrl_gates.spice: build/gates/munas_ctrl.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' own configurations are signed off alongside the macro's,
# whose runs take most of the time, and their output follows it.
MAIN_CONFIG := signoff/munas.toml
SIDE_CONFIGS := $(filter-out $(LIMITS) $(MAIN_CONFIG),$(CONFIGS))

test: all unit
	@status=0; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    rm -f build/$$name.signoff.log build/$$name.signoff.status; \
	    ( signoff run $$config > build/$$name.signoff.log 2>&1; \
	      echo $$? > build/$$name.signoff.status ) & \
	done; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	signoff run $(MAIN_CONFIG) || status=1; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config (alongside the above)"; \
	    cat build/$$name.signoff.log || status=1; \
	    [ "$$(cat build/$$name.signoff.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

demo: all
	signoff sim signoff/munas.toml channel --corner tt --at fsig=17.5e6 --at vpk=0.3 --at nsteps=8

# Each simulation saving of the channel benches against a run without it,
# recorded in the CPU budget before the benches rely on it
SAVINGS := saving_xtrtol saving_bypass saving_fingers saving_pins saving_reltol saving_session \
           saving_chgtol saving_output_buffers saving_tstep_0p2 saving_tstep_0p5 \
           saving_control_buffers saving_cdac_buffers saving_pin_sources \
           saving_integrating_reltol

saving-check: all
	for corner in tt ss_cold; do \
	    signoff sim benches/saving_check.toml $(SAVINGS) --corner $$corner -j 4 \
	        --at fsig=20e6 --at vpk=0.1 --at nsteps=8 --out build/saving/$$corner || exit 1; \
	done

# Each block's shortest bench at the crossed corners, outside CI
CROSSED_CORNERS := ss_cold_rclow ss_hot_rclow ff_cold_rchigh \
                   ff_hot_lowv_rchigh ff_hot_lowv_rclow \
                   sf_cold_lowv sf_hot_lowv fs_cold_lowv fs_hot_lowv \
                   sf_cold_highv sf_hot_highv fs_cold_highv fs_hot_highv
CROSSED_BENCHES := ota_loop gain_loop integrator_step comparator_noise cdac_transfer \
                   delayline startup edge
comma := ,
space := $(subst x, ,x)

crossed-corners: netlists layout
	signoff sim benches/crossed_corners.toml $(CROSSED_BENCHES) \
	    --corner $(subst $(space),$(comma),$(strip $(CROSSED_CORNERS))) -j 2 --out build/crossed

# ----------------------------------------------------------------------------
# Datasheet plots from a sign-off run of signoff/munas.toml
# ----------------------------------------------------------------------------
DATASHEET_RUN   ?= build/signoff/munas
DATASHEET_LABEL ?= signoff run in $(DATASHEET_RUN)
SETTLING_WAVE   := $(DATASHEET_RUN)/spec/integrator_step/ss_hot_nsteps_1/integrator_step.txt
MODEL_CURVES    = $(wildcard $(DATASHEET_RUN)/spec/model/*/model_curves.json)

datasheet-plots:
	$(PYTHON) tools/plot_datasheet.py settling --corner ss_hot --source "extracted layout" \
	    --run "$(DATASHEET_LABEL)" --plot doc/integrator_settling.png $(SETTLING_WAVE)
	$(PYTHON) tools/plot_datasheet.py curves --run "$(DATASHEET_LABEL)" --code-plot doc/model_code.png \
	    --error-plot doc/model_error.png $(or $(MODEL_CURVES),$(DATASHEET_RUN)/spec/model/none)

clean:
	rm -rf build
