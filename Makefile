PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := vco_bias vco_core vco_tune coil prescaler counter pfd cp loop_filter out_buffer vtune_window
LEVELS := vco divider pll
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

.PHONY: check netlist test signoff loop dev-loop temperature-drift temperature-crossing plot-loop crossings pfd-reset pending clean

# BUILD
netlist: build/pll.spice

build/pll.spice: $(LEAVES:%=blocks/%.sp) $(LEVELS:%=blocks/%.inc) benches/netlist_check.py
	$(PYTHON) benches/netlist_check.py $@

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

# Every bench command starts at once, and dayguard's own pool gives their ngspice runs the machine's cores, the
# loop bench's first.
SIGNOFF_JOBS := 48

signoff:
	@set -e; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The pending list is printed even when the sign-off fails, and the failure is kept.
check: netlist test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# DESIGN RUNS
loop:
	signoff sim signoff/pll.toml loop --corner tt

dev-loop: blocks/pfd.sp blocks/cp.sp blocks/loop_filter.sp
	mkdir -p build/dev
	cat $^ > build/dev/leaves.spice
	printf '* tt\n.lib $(MODELS)/cornerMOSlv.lib mos_tt\n.lib $(MODELS)/cornerRES.lib res_typ\n.lib $(MODELS)/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n' > build/dev/header.spice
	SIGNOFF_HEADER=$(CURDIR)/build/dev/header.spice SIGNOFF_NETLIST=$(CURDIR)/build/dev/leaves.spice \
	SIGNOFF_DIR=$(CURDIR)/build/dev SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --behavioural

clean:
	rm -rf build

temperature-drift: build/pll.spice
	$(PYTHON) benches/temperature_drift.py build/pll.spice tracking

temperature-crossing: build/pll.spice
	$(PYTHON) benches/temperature_drift.py build/pll.spice crossing --corners tt --vdd 1.14 1.26

pfd-reset:
	@set -e; for corner in tt ss ff; do signoff sim signoff/pll.toml pfd_reset --corner $$corner; done

crossings:
	$(PYTHON) benches/crossings.py | tee build/crossings.log

plot-loop:
	$(PYTHON) benches/plot_loop.py build/signoff/pll.sim.loop/spec/loop/tt/phase_error_ps.txt doc/plots/loop_step_tt.png \
		--label "signoff sim signoff/pll.toml loop --corner tt, hardened mode, schematic"
