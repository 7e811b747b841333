# Namib-Bias build, main simulation and tests

SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC := build/rtl/namib_ctrl build/rtl/bench_ctrl

.PHONY: all logic layout plots lock sim test diodes

all: logic layout lock

logic: $(LOGIC)

# compiled for d_cosim (Icarus)
build/rtl/namib_ctrl: rtl/namib_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/bench_ctrl: benches/bench_ctrl.sv rtl/namib_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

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

# layout plots for the docs, committed
plots: layout
	klayout -zz -r tools/layout_png.py -rd gds_dir=build/layout -rd png_dir=doc \
	    -rd cells="$(DRAWN)"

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

# Own tests first, then every sign-off configuration, then the open items. Configurations with
# planted faults run first and alone, because a fault copies the build folder. The others then run
# side by side, because namib alone leaves cores idle at its end. The last line counts every test
# and every configuration run.
FAULTED := $(shell grep -l '^\[\[fault\]\]' $(CONFIGS))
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
