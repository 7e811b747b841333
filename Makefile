# Namib-Bias build, main simulation and tests

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC := build/rtl/namib_ctrl build/rtl/rail_ctrl

.PHONY: all logic lock sim test diodes

all: logic lock

logic: $(LOGIC)

# compiled for d_cosim (Icarus)
build/rtl/namib_ctrl: rtl/namib_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/rail_ctrl: benches/rail_ctrl.sv rtl/namib_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# altermod blocks for the kit diodes, one a bench hierarchy
SWITCH_TOPS := $(foreach s,a b,xvon$(s)=nb_von xls1$(s)=nb_ls xlh1$(s)=nb_ls xls2$(s)=nb_ls xlh2$(s)=nb_ls xsw$(s)=nb_spdt)
diodes:
	tclsh tools/diode_rs.tcl xa=namib_analog > benches/diodes_namib_analog.inc
	tclsh tools/diode_rs.tcl $(SWITCH_TOPS) > benches/diodes_switch.inc
	tclsh tools/diode_rs.tcl xvon=nb_von xls1=nb_ls xlh1=nb_ls xls2=nb_ls xlh2=nb_ls xsw=nb_spdt > benches/diodes_h3.inc
	tclsh tools/diode_rs.tcl xdut=nb_clamp xoff=nb_clamp > benches/diodes_clamp.inc

lock:
	$(SIGNOFF) lock

sim: all
	$(SIGNOFF) sim signoff/namib.toml top --corner tt

# Own tests first, then every sign-off configuration, then the open items. The last line counts
# every test and every configuration run.
test: all
	@rm -f build/test.tally; mkdir -p build
	@for test in tests/test_*.tcl; do \
	    tclsh $$test | tee build/test.log; tail -n 1 build/test.log >> build/test.tally; \
	done
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config > build/$$(basename $$config .toml).run.log 2>&1; status=$$?; \
	    tail -n 40 build/$$(basename $$config .toml).run.log; \
	    if [ $$status -eq 0 ]; then echo "1 passed, 0 failed" >> build/test.tally; \
	    else echo "0 passed, 1 failed" >> build/test.tally; fi; \
	done
	@echo "== signoff/pending"; cat signoff/pending
	@awk '{p += $$1; f += $$3} END {print p " passed, " f " failed"; exit (f > 0)}' build/test.tally
