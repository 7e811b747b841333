# Namib-Bias build, main simulation and tests

SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC := build/rtl/namib_ctrl build/rtl/bench_ctrl

.PHONY: all logic layout merged cells plots datasheet ivdd-cells lock sim test diodes

all: logic layout merged lock

logic: $(LOGIC)

# compiled for d_cosim (Icarus)
build/rtl/namib_ctrl: rtl/namib_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/bench_ctrl: benches/bench_ctrl.sv rtl/namib_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# namib_ctrl routed by the stock flow, on the kit's transistor-level cells, for the ivdd bench
FLOW_HOME ?= /opt/orfs/flow
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
FLOW_MAKE := $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow
CTRL_PORTS := CLK EN SEL CMP POR_OK CAL DIV_ON PUMP_EN CLAMP RDY BOOST TRIM ARM

cells: build/flow/namib_ctrl_cells.sp

build/flow/namib_ctrl_cells.sp: rtl/namib_ctrl.sv flow/config.mk flow/constraint.sdc tools/cells_spice.tcl
	@mkdir -p build/flow; rm -rf build/flow/*/sky130hd/namib_ctrl/cells
	$(FLOW_MAKE) FLOW_VARIANT=cells > build/flow/cells.log 2>&1 || { tail -n 20 build/flow/cells.log; exit 1; }
	tclsh tools/cells_spice.tcl build/flow/results/sky130hd/namib_ctrl/cells/6_final.v \
	    $(SC_HD)/spice/sky130_fd_sc_hd.spice $(SC_HD)/verilog/sky130_fd_sc_hd__blackbox.v 2 "$(CTRL_PORTS)" > $@.part
	mv $@.part $@

# drawn core, from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := nb_ls nb_pump nb_nov nb_comp

layout: build/layout/core.stamp

build/layout/core.stamp: layout/core.tcl $(wildcard layout/nb_*.tcl)
	@rm -rf build/layout; mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 \
	    || { tail -n 20 magic.log; exit 1; }
	@for cell in $(DRAWN); do \
	    [ -s build/layout/$$cell.mag ] || { echo "layout: $$cell was not drawn"; exit 1; }; \
	done
	@touch $@

# Extracted cells with their fingers merged, which every whole-circuit row simulates (the cells'
# extracted keys in signoff/namib.toml). signoff extract runs the layout-to-schematic match first.
MERGED := $(foreach cell,$(DRAWN),build/merged/$(cell).spice)

merged: $(MERGED)

build/merged/%.spice: build/layout/core.stamp tools/merge_fingers.tcl ip/%.sp
	@mkdir -p build/merged
	$(SIGNOFF) extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { tail -n 20 build/merged/$*.log; exit 1; }
	tclsh tools/merge_fingers.tcl build/extracted/$*.spice > $@.part
	mv $@.part $@

# layout plots for the docs, committed
plots: layout
	klayout -zz -r tools/layout_png.py -rd gds_dir=build/layout -rd png_dir=doc \
	    -rd cells="$(DRAWN)"

# Every configuration in signoff/ runs in CI, so the extra runs below use configurations written
# under build/ from namib.toml's header, without its benches and faults: $(call bench_config,NAME,FILE)
bench_config = awk '/^\[\[(bench|fault)\]\]/ {exit} {sub(/^name = "namib"$$/, "name = \"$(1)\""); print}' \
    signoff/namib.toml > $(2)

# datasheet plots, committed
SHEET := build/datasheet
SHEET_RAIL := build/signoff/datasheet.sim.plot_rail/spec/plot_rail/tt
SHEET_SWITCH := build/signoff/datasheet.sim.plot_switch/spec/plot_switch
SHEET_SPUR := build/signoff/namib.sim.model/spec/model/tt/spur_spectrum.txt

datasheet: all plots
	@mkdir -p $(SHEET)
	$(call bench_config,datasheet,$(SHEET)/plots.toml)
	printf '\n[[bench]]\nname = "plot_rail"\ndeck = "benches/plot_rail.sp"\nminutes = 30\n' >> $(SHEET)/plots.toml
	printf '\n[[bench]]\nname = "plot_switch"\ndeck = "benches/plot_switch.sp"\n' >> $(SHEET)/plots.toml
	$(SIGNOFF) sim $(SHEET)/plots.toml plot_rail --corner tt
	$(SIGNOFF) sim $(SHEET)/plots.toml plot_switch --corner tt,slow --at temp=-40,27,85
	$(SIGNOFF) sim signoff/namib.toml model --corner tt
	QT_QPA_PLATFORM=offscreen klayout -z -r tools/plots.py -rd out_dir=doc \
	    -rd rail=$(SHEET_RAIL)/rail_wave.txt \
	    -rd "rail_note=plot_rail at tt, datasheet; nb_ls and nb_pump extracted, other blocks schematic" \
	    -rd "switch=tt_27_C=$(SHEET_SWITCH)/tt_temp_27.0/switch_ac.txt slow_-40_C=$(SHEET_SWITCH)/slow_temp_-40.0/switch_ac.txt slow_85_C=$(SHEET_SWITCH)/slow_temp_85.0/switch_ac.txt" \
	    -rd "switch_note=plot_switch at tt and slow, datasheet; schematic switch" \
	    -rd spur=$(SHEET_SPUR) -rd "spur_note=model bench at tt, namib; spectrum at ANT from the model" \
	    -rd "layouts=$(foreach cell,$(DRAWN),doc/layout_$(cell).png)" \
	    -rd "core_note=drawn layout, make layout and make plots"

# supply current with the routed logic on the kit's cells, too long for CI
IVDD_CELLS := build/ivdd_cells
ivdd-cells: all cells
	@mkdir -p $(IVDD_CELLS)
	$(call bench_config,ivdd_cells,$(IVDD_CELLS)/ivdd.toml)
	printf '\n[[bench]]\nname = "ivdd_cells"\ndeck = "benches/ivdd_cells.sp"\nminutes = 120\n' >> $(IVDD_CELLS)/ivdd.toml
	$(SIGNOFF) sim $(IVDD_CELLS)/ivdd.toml ivdd_cells --corner tt

# altermod blocks for the kit diodes, one a bench hierarchy
SWITCH_TOPS := $(foreach s,a b,xvon$(s)=nb_von xls1$(s)=nb_ls xlh1$(s)=nb_ls xls2$(s)=nb_ls xlh2$(s)=nb_ls xsw$(s)=nb_spdt)
diodes:
	tclsh tools/diode_rs.tcl xa=namib_analog > benches/diodes_namib_analog.inc
	tclsh tools/diode_rs.tcl $(SWITCH_TOPS) > benches/diodes_switch.inc
	tclsh tools/diode_rs.tcl xvon=nb_von xls1=nb_ls xlh1=nb_ls xls2=nb_ls xlh2=nb_ls xsw=nb_spdt > benches/diodes_h3.inc
	tclsh tools/diode_rs.tcl xdut=nb_clamp xoff=nb_clamp > benches/diodes_clamp.inc
	tclsh tools/diode_rs.tcl xvon=nb_von xls=nb_ls > benches/diodes_ls.inc
	tclsh tools/diode_rs.tcl xvon=nb_von xlsc=nb_ls xclamp=nb_clamp xls0=nb_ls xls1=nb_ls xls2=nb_ls xls3=nb_ls > benches/diodes_clamp_ramp.inc
	tclsh tools/diode_rs.tcl xdut_wells=nb_pump_wells > benches/diodes_pump.inc
	tclsh tools/diode_rs.tcl xmain_wells=nb_pump_wells xboost_wells=nb_pump_wells \
	    xalone_wells=nb_pump_wells > benches/diodes_pump_start.inc

lock:
	$(SIGNOFF) lock

sim: all
	$(SIGNOFF) sim signoff/namib.toml top --corner tt

# Own tests first, then every sign-off configuration, then the open items. The short
# configurations with planted faults (cases, nb_ls) run first and alone, because a fault copies
# the build folder while the others would still be writing to it. namib then starts with the rest:
# its faults run at the end of its hour-long run, when the others have long finished. The last line
# counts every test and every configuration run.
FAULTED := $(filter-out signoff/namib.toml,$(shell grep -l '^\[\[fault\]\]' $(CONFIGS)))
UNFAULTED := $(filter-out $(FAULTED),$(CONFIGS))

test: all
	@rm -f build/test.tally build/*.status; mkdir -p build
	@for test in tests/test_*.tcl; do \
	    tclsh $$test | tee build/test.log; tail -n 1 build/test.log >> build/test.tally; \
	done
	@for config in $(FAULTED); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config > build/$$name.run.log 2>&1; echo $$? > build/$$name.status; \
	done
	@for config in $(UNFAULTED); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > build/$$name.run.log 2>&1; echo $$? > build/$$name.status ) & \
	done; wait
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; tail -n 40 build/$$name.run.log; \
	    if [ "$$(cat build/$$name.status 2>/dev/null)" = 0 ]; then echo "1 passed, 0 failed" >> build/test.tally; \
	    else echo "0 passed, 1 failed" >> build/test.tally; fi; \
	done
	@echo "== signoff/pending"; cat signoff/pending
	@awk '{p += $$1; f += $$3} END {print p " passed, " f " failed"; exit (f > 0)}' build/test.tally
