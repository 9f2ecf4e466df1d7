PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := vco_bias vco_core vco_tune coil prescaler counter pfd cp loop_filter out_buffer
LEVELS := vco divider pll

.PHONY: check netlist test signoff loop dev-loop pending clean

# BUILD
netlist: build/pll.spice

build/pll.spice: $(LEAVES:%=blocks/%.sp) $(LEVELS:%=blocks/%.inc) benches/netlist_check.py
	$(PYTHON) benches/netlist_check.py $@

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: netlist test signoff pending

# DESIGN RUNS
loop:
	signoff sim signoff/pll.toml loop --corner tt

dev-loop: build/pll.spice
	mkdir -p build/dev
	printf '* tt\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n' > build/dev/header.spice
	SIGNOFF_HEADER=build/dev/header.spice SIGNOFF_NETLIST=build/pll.spice SIGNOFF_DIR=$(CURDIR)/build/dev \
	SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --behavioural

clean:
	rm -rf build
